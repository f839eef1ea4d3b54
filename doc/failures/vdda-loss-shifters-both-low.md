# Switches all off, not in the mission state, after VDDA is lost

With VDDA falling in a coarse pulse and VPP and VDDL held, the supply monitor raised VDDL_LOST within 0.3 to 0.5 us, yet the switch gates took 6.6 to 7.3 us to reach their mission levels (tt to ff_hot), which was the sequencer's own exit after SUPPLY_OK fell.

Cause: VDDL_LOST pulls each level shifter's OUT low, which returns the mission state only when VDDL is gone. With VDDL present the input buffer still held OUTB low through the latch's pull-down, so both outputs sat low and every switch driver turned its switch off.

Fix: the pull-down on OUTB now runs through XNHOLD, which a local inverter on VH turns off while VDDL_LOST is high, so the latch lifts OUTB. The same holds when VDDL browns out with its buffer still working. vdda_loss now reads a switch-off of 0.42, 0.29 and 0.52 us after VDDA passes 2.5 V (tt, ss_cold, ff_hot, schematic).
