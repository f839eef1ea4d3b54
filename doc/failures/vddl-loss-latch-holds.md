# Level shifters hold the program state when VDDL is lost

A tester that powers the logic down first, with VPP still on, left the cell injecting. Each level shifter is a cross-coupled latch on VH whose two pull-downs are driven from an input buffer on VDDL. With VDDL gone both pull-downs turn off and the latch keeps whatever it held, so in the middle of a pulse the switches stayed in the program state until VPP went. At tt that is 24 uV of FG a microsecond, +2.8% of IOUT for 100 us of VPP outliving VDDL and +8.9% at 5.5 V and 85 C. With VDDL absent at power-up the latch did not settle either, and OUT floated at 1.3 to 1.6 V with the gate-driver inverter on it drawing a few uA from VH.

Cause: nothing in the shifters or switches knew whether VDDL was present, so the mission state depended on the logic alone.

Fix: bias_gen holds a VDDL monitor on VHI. A stack of four long pFETs from VHI, gated by VDDL, pulls MON up against an nFET gated by VDDL, and two inverters on VHI give VDDL_LOST. Every level shifter has a pull-down on OUT gated by VDDL_LOST, so all 14 return to OUT low and OUTB high, the state that test_en low forces. The monitor trips near VDDL = 0.8 V at tt. The pull-up stack is weak while VDDL is present (27 nA at VHI 3.3 V and 0.44 uA at 5.25 V, tt, 0.66 uA at most at 5.5 V and VDDL 1.62 V) and fully on once VDDL is gone. The MIM load on each OUT went from 8 to 50 fF, because below about 1.3 V of VH nothing conducts and OUT follows VH through the driver's gate.

The level-shifter deck now ramps VH over 100 us with VDDL absent and the well-switch drivers as load, and takes the highest OUT before VDDL rises. Without the pull-down it reads 1.25 V (VH 5.0 V) and 1.39 V (VH 5.5 V), and with it 0.072 and 0.073 V, against the smoke check's 0.1 V. The vddl_loss row takes the FG shift when VDDL falls in the middle of a coarse pulse with VPP held 1 ms.

With the monitor in place, vddl_loss reads 0.052 (tt), 0.0048 (ss_cold) and 0.25 (ff_hot) fine steps, and every switch gate is back in its mission state 0.59, 0.45 and 0.70 us after VDDL starts its 1 us fall (extracted fg_cell, fg_switches and read_mirror, every other block from its schematic). The same bench with the shifters' pull-down removed reads 10358 fine steps at tt, with the switches still in the program state when VPP goes.
