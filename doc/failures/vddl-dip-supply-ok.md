# A VDDL dip left SUPPLY_OK high

A VDDL dip to 1.25 V during a coarse pulse, under the VDDL monitor's trip point (about 1.36 V at tt) but above the level at which the sequencer's flops lose their state, forced the level shifters to the mission state through VDDL_LOST, while SUPPLY_OK stayed high. The sequencer saw nothing wrong, kept its phase, and drove the pulse again when VDDL came back, so a run could go on from a cell whose pulse had been cut short without a record of it.

Cause: SUPPLY_OK followed the VDDA monitor only. The sequencer's two-flop synchroniser also needed two clocks to see a fall, so a dip shorter than that was missed even where SUPPLY_OK did fall.

Fix: SUPPLY_OK's first inverter takes LOSTB, so it falls with either monitor. In the sequencer SUPPLY_OK low clears the synchroniser at once, every control (read, CG, write, bulk, comparator reset and clock, test) is gated by the synchronised supply state without a clock, and the run ends in FAIL. The rows vddl_dip (FG shift at most one fine step, 0.10 at tt from the schematic top level with fg_cell, fg_switches and read_mirror extracted) and vddl_dip_fail (FAIL raised) hold it at every corner, and seq_bench adds glitch cases of a fifth of a clock.
