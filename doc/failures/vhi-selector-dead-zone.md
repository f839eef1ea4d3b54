# VHI sagged with VPP tied to VDDA

With VPP tied to VDDA in mission mode, which the datasheet allows, IOUT read 29.5% high at ff_hot in the VPP sweep deck (extracted fg_switches, FG set for about 100 nA). VHI sat 447 mV below VDDA.

Cause: the cross-coupled selector pFETs both have Vgs = 0 when VPP equals VDDA, and stay off within about a threshold of the tie. VHI was held by leakage alone, so the parked read-drain switch XSRD1 got about 0.4 V of Vsg and leaked into the read drain.

Fix: two more pFET switches, XSELP from VPP and XSELD from VDDA, driven by a common-gate supply comparator powered from VHI. Sinks ratioed 1.08 and 1.33 to the reference side put the thresholds near +3 and +22 mV (VPP above VDDA) at tt, so a tie always picks VDDA. A Schmitt trigger gives the drivers one fast edge, and each driver is a NAND with its own supply, so a switch never closes onto an absent supply. The extracted figures at the tie are below.

| Corner | VHI at the tie, against VDDA | IOUT tied against VPP at 0 V |
|---|---|---|
| tt | -0.44 mV | 0.000% |
| ss_cold | -0.23 mV | 0.000% |
| ff_hot | -0.68 mV | -0.00003% |

Two things found on the way:
- The comparator's first bias came from three series pFETs on VDDA alone. With VPP at 5.5 V and VDDA ramping up, the unbiased comparator let XSELD close onto a VDDA of 2 V and 0.7 mA ran from VPP into VDDA (schematic block deck). The bias now comes from VHI, so the comparator decides whenever either supply is up.
- A Schmitt trigger without a current limit drew up to 27 uA at the DC trip point, and the drop through XSELD raised the worst static error to 89 mV at ff_hot. A starved plain inverter limited the current, but its slow edge let VHI sag in the dead time and the trip bounced back. The Schmitt trigger with a 2 uA starving device fixed both in the schematic block deck.
