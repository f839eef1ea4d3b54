# VDDL_LOST outlasted the supplies by 25 us at ss_cold

boot_10n made one wrong decision at ss_cold, with VPP absent and the cell 5% above its target. The DAC read +6.4% at the strobe.

Cause: at power-up LOUT, the VDDL comparator's output, starts near VHI and falls only at the tail current less XLDEF's, a few nA at ss_cold. VDDL_LOST therefore fell 25 us after the supplies had settled, the level shifters held test_en low until then, and the DAC's start-up began 25 us late. The strobe 100 us after the supplies came 75 us into the DAC's settling.

Fix: both comparator tails are twice as wide, with XLDEF kept at w=0.42 l=2; an XLDEF of length 3 or 4 broke the power-up release. VDDL_LOST now falls about 15 us after the supplies at ss_cold (supply-monitor deck, schematic). The tails add about 10 nA at ff_hot to the mission current.
