# Switch controls return with test_en while the clock is stopped

The sequencer bench drops test_en in the middle of a coarse injection with the clock stopped and raises it again before the clock returns. Every switch control fell at once, as the mission-mode gates force, but when test_en came back p_rd, p_cg, p_wp, p_bd, p_id and test all rose together, which is the simultaneous switching that the reverse step-out order exists to avoid. Once the clock ran, the run went on with the rest of its pulse.

Cause: the phase register and the run state only saw test_en at a clock edge, so with no clock they still held the program state.

Fix: test_en low clears the phase register and the run control (state, comparator reset and strobe, test) asynchronously. Their outputs are already forced low by the gates at that moment, so nothing switches early. The run's data and status registers hold, so an abandoned run ends with neither done nor fail. The bench's 294 checks and the reset test pass.
