# VHI dips when the selector changes side

The VPP sweep deck (whole top level in mission mode, extracted fg_switches, VPP at 0.5 mV/us near VDDA) reads VHI up to 35 mV from max(VPP, VDDA) at tt, but 324 mV at ss_cold and 412 mV at ff_hot. The static figures are within 50 mV at every corner (schematic block DC sweep: worst 17, 26 and 37 mV at ss_cold, tt and ff_hot), so the excess is a transient at the moment the comparator changes side, at VPP about 22 mV above VDDA going up and 3 mV above it going down. The peak pin currents of the sweep (up to 105 uA into VPP and 56 uA into VDDA at ff_hot, 0.85 uA out of VDDA) come from the same instants, as the reservoir is recharged.

Cause, from a schematic run at ff_hot: the Schmitt output and the NAND drivers take tens of ns to cross, and in the break-before-make gap both added switches and the cross-coupled pair are off. The drivers' own switching current then discharges VHI, which has only the 10 x 10 um reservoir MIM and its wiring.

Not fixed yet. A larger reservoir, a faster trigger edge, or drivers that take their switching current from the supply being switched in are the candidates. Until then the 50 mV limit holds only away from the two switching instants.
