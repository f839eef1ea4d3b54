# VHI dips when the selector changes side

The VPP sweep deck (whole top level in mission mode, extracted fg_switches, VPP at 0.5 mV/us near VDDA) reads VHI up to 35 mV from max(VPP, VDDA) at tt, but 324 mV at ss_cold and 412 mV at ff_hot. The static figures are within 50 mV at every corner (schematic block DC sweep: worst 17, 26 and 37 mV at ss_cold, tt and ff_hot), so the excess is a transient at the moment the comparator changes side, at VPP about 22 mV above VDDA going up and 3 mV above it going down. The peak pin currents of the sweep (up to 105 uA into VPP and 56 uA into VDDA at ff_hot, 0.85 uA out of VDDA) come from the same instants, as the reservoir is recharged.

Cause, from a schematic run at ff_hot: the Schmitt output and the NAND drivers take tens of ns to cross, and in the break-before-make gap both added switches and the cross-coupled pair are off. The drivers' own switching current then discharges VHI, which has only the 10 x 10 um reservoir MIM and its wiring.

Fix, in part: the reservoir MIM went from 10 x 10 to 30 x 30 um (about 1.8 pF), which grew fg_switches from 10,183 to 17,335 um². The same sweep then reads 48.9 mV at ff_hot and 133.9 mV at ss_cold, where the slow drivers hold the gap open longest. The peak currents fell to 15 uA into VPP and 18 uA into VDDA at ff_hot, and 57 and 29 uA at ss_cold, with up to 1.5 uA out of VPP at ss_cold while the reservoir recharges.

With the pFETs that take a switch off when its supply falls a threshold below the other (note "Path from VDDA into VPP while VPP is removed"), the drivers' gates carry more load and the dip grew to 189.8 mV at ff_hot and 148.2 mV at ss_cold.

Still open. Since the two supplies differ by only about 22 mV at the change of side, letting the incoming switch close before the outgoing one opens would pass a few uA for a few ns and remove the gap, but it needs new driver sizes and a redrawn selector. The 50 mV limit holds at every corner away from the two switching instants. tt was not rerun after the larger reservoir.
