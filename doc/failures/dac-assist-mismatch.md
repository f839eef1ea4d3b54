# DAC start-up assist held on by mismatch at ff_hot

With the first start-up assist, mismatch sample 3 of the program bench at ff_hot reached DONE after 36 pulses instead of about 19, and IOUT read 111.3 nA, +11.3% against the 100 nA target. The other samples and the nominal run gave +0.50 to +0.76%.

Cause: the assist's detector compared six tenths of the gate-line current, mirrored three times, with a copy of IB, a margin of about two to one at 100 nA. In this sample the mismatch of the small detector devices ate that margin. A rerun with KICK saved showed it at 0.58 to 0.61 V at every strobe of the run (0.08 V in sample 2), so the pull-down drew current from the gate line all the time and the DAC sourced about 11% more than IREF. The matching deck, whose mismatch draws differ from the whole circuit's, did not show it (KICK 63 to 87 mV in its five samples).

Fix: the assist now lets go near 3% of the 100 nA point (see the note on the assist at a 10 nA target), so its margin at 100 nA is about thirty to one. The same sample then reached DONE after 19 to 20 pulses, with the three samples at +0.60 to +0.77%. All runs are from the whole circuit at ff_hot with fg_cell, fg_switches and read_mirror extracted and the rest from the schematic.
