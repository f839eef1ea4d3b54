# VHI dips when the selector changes side

The VPP sweep deck (whole top level in mission mode, extracted fg_switches, VPP at 0.5 mV/us near VDDA) reads VHI up to 35 mV from max(VPP, VDDA) at tt, but 324 mV at ss_cold and 412 mV at ff_hot. The static figures are within 50 mV at every corner (schematic block DC sweep: worst 17, 26 and 37 mV at ss_cold, tt and ff_hot), so the excess is a transient at the moment the comparator changes side, at VPP about 22 mV above VDDA going up and 3 mV above it going down. The peak pin currents of the sweep (up to 105 uA into VPP and 56 uA into VDDA at ff_hot, 0.85 uA out of VDDA) come from the same instants, as the reservoir is recharged.

Cause, from a schematic run at ff_hot: the Schmitt output and the NAND drivers take tens of ns to cross, and in the break-before-make gap both added switches and the cross-coupled pair are off. The drivers' own switching current then discharges VHI, which has only the 10 x 10 um reservoir MIM and its wiring.

Fix, in part: the reservoir MIM went from 10 x 10 to 30 x 30 um (about 1.8 pF), which grew fg_switches from 10,183 to 17,335 um². The same sweep then reads 48.9 mV at ff_hot and 133.9 mV at ss_cold, where the slow drivers hold the gap open longest. The peak currents fell to 15 uA into VPP and 18 uA into VDDA at ff_hot, and 57 and 29 uA at ss_cold, with up to 1.5 uA out of VPP at ss_cold while the reservoir recharges.

With the pFETs that take a switch off when its supply falls a threshold below the other (note "Path from VDDA into VPP while VPP is removed"), the drivers' gates carry more load and the dip grew to 189.8 mV at ff_hot and 148.2 mV at ss_cold.

The 50 mV limit holds at every corner away from the two switching instants. tt was not rerun after the larger reservoir.

## Where the charge goes

We put a 0 V source in every VHI, VPP and VDDA branch of the selector (schematic, ff_hot). Three things add up at the change of side:
- CMP spends microseconds between the Schmitt trigger's trip points, and the trigger's current flows from VHI through the closed switch. Only the nFET side was starved (XSTARVE, 7 uA at ff_hot). The pFET side drew 12.3 uA, so VHI was already 22 mV low before the edge going down. Going up it was 44 mV low, 31 mV of comparator threshold and 13 mV of drop across XSELD.
- At the edge going down, the reservoir gave 64 fC in about 3 ns: 29 fC to XTRIGP1, 23.5 fC to XDSELP1 pulling GSELP up, 22.6 fC to the crowbar of the PICKP inverter, and 17 fC to XTRIGN3 and XDSELD1.
- In the extracted layout PICKD falls slowly (starved output, about 35 fF of load). XSELD opened with PICKD near 2.7 V, but XSELP closed 8.5 ns later. VHI fell from 80 to 190 mV below VPP in that gap, and up to 73 uA ran into VPP as the reservoir recharged.

The sweep's figure also moves with the simulator's time step. The same schematic deck read 73.9 mV, and 81.6 mV with the extra sources in place.

## Incoming switch first

XPICKP became 1/0.5 and XPICKN 0.42/8, so PICKP switches with PICKD near 2.3 V, and XDSELP1 and XDSELD1 became 0.42/4, so the NANDs trip near 1.3 V and the incoming switch closes before the outgoing one opens. XSTARVEP (0.42/8, gate on BIAS) starves the trigger's pFET side, XSTARVE went from 2/0.5 to 2/2, and XSINKH from l = 16 to 20. In the sweep the overlap passed about 6 uA from VPP into VDDA for about 20 ns (schematic) and 7 uA for 60 ns (extracted), both at ff_hot.

| Corner | Schematic (mV) | Extracted (mV) | Extracted before (mV) |
|---|---|---|---|
| tt | 32.3 | 41.5 | 35 (10 x 10 um reservoir) |
| ss_cold | 22.0 | 32.0 | 148.2 |
| ff_hot | 43.6 | 51.7 | 189.8 |

fg_switches grew from 17,809 to 18,821 um². The extracted ff_hot figure still misses by 1.7 mV. What remains there is the drop across XSELD while PICKP charges, added to the 33 mV threshold. A schematic run with XDSELP3 and XDSELD3 at l = 2 gained only 0.5 mV.

The overlap costs something on a tester's VPP edge. With VPP rising at 4 V/us the comparator flips late, with VPP several hundred mV above VDDA but not yet a threshold above it, where the overrides act, and both switches then conduct. `make vpp-edges` (extracted fg_switches) reads at most 87, 62 and 126 uA into VDDA from the part on the rising edge at tt, ss_cold and ff_hot, against 37, 4.7 and 93 uA before the change. We kept the change, because the slow-sweep figure is the one asked for and the edge current was there before it.

## Trigger starved alone (not adopted)

The same starving (XSTARVEP, XSTARVE 2/2, XSINKH l = 20) with the old driver sizes kept the rising fast edge clean in the schematic (at most 3.3 uA into VDDA) but made the gap longer. The schematic sweep read 216 mV (tt), 124 mV (ss_cold) and 632 mV (ff_hot).

## Fast VPP edges

`make vpp-edges` drives VPP from 0 to 5.5 V and back at 4 V/us in mission mode. Going up, VHI lags VPP by up to about 1 V until the comparator follows, since the cross-coupled pair conducts only a threshold above VDDA. Going down, VHI follows VPP below VDDA for about 100 ns before the override takes XSELP off, and current leaves through the VPP pin while VDDA supplies it. The reservoir's own discharge at 4 V/us is about 8 uA, so most of that current is a path from VDDA into VPP. Figures are in the datasheet.

Still open: the dip in a slow sweep (51.7 mV at ff_hot, extracted) and the short currents between VPP and VDDA on fast VPP edges. Both are listed in signoff/pending.
