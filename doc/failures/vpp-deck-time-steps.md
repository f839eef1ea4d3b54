# VPP sweep and ramp decks stepped across the selector's change of side

With steps of up to 1 us, the 1 mV/us ramp of `make vpp-edges` at tt gave VHI 5.8 V with VPP and VDDA at 3.3 V, and 1.3 mA at the pins; with up to 100 ns the 10 mV/us ramp at ff_hot still gave VHI 3.3 V above both supplies. The slow sweep of `make vpp-sweep` at ss_cold, with steps of up to 1 us, left VHI 2.2 V off and IOUT at 55 pA.

Cause: the solver took one long step across the selector's change of side, where the reservoir capacitor and both switches move in a few ns, and accepted a state that no supply can drive.

Fix: both decks step at most 20 ns, and the ramp deck prints how far VHI rises above max(VPP, VDDA), so such a step shows in its output. The 1 mV/us ramp at tt then gives 16.9 uA at the VPP pin and VHI 33.7 mV low (schematic top level, extracted fg_switches).
