# The read FET left saturation after the mirror bias was cut for mission mode

The model's stretch row at the 1 uA decade failed at tt: the model ran 368 pulses and ended FAIL at -2.9%, where the run of the previous release had reached DONE at -1.15%. Its injection rate at the 1 uA charge had fallen from 16.1 to 5.0 uV a cycle. The mission-supply record also doubled, to -0.17 to -0.22% at VDDA 3.0 V and +0.16 to +0.21% at 3.6 V.

Cause: to keep the mission current under 1 uA, the read mirror's bias IB_MIR went from about 200 to about 140 nA. The read cascode's gate VCP comes from the pFET diode XPB on that bias, and the read FET's Vsd is XPB's Vsg less the cascode's, so the lower bias took about 30 mV off the read FET's drain. At tt and FG 1.7 V the read FET sat at a Vsd of 0.12 V, in triode, and IOUT gave 54% of the current that the same FET gives at 0.25 V (mirror deck with the schematic fg_cell, FG swept from 1.3 to 2.3 V). A FET in triode follows VDDA through its drain, hence the mission-supply figure; and the model, which reads the cell through the read path, set the 1 uA charge at an FG 0.32 V lower, where injection is weaker.

Fix: XPB is w=0.42 l=8 instead of l=4 (drawn read_mirror redrawn, 1240 um² against 1141, DRC and LVS clean, mirror_recovery met). In the same deck IOUT gives 84% at 1.15 uA, 92% at 0.72 uA and the whole current at 300 nA and below; L=12 gave 96% at 1.9 uA but was not taken, since it needs the row redrawn. mission-supply is back at -0.09 to -0.10% at 3.0 V and +0.09 to +0.11% at 3.6 V (extracted read_mirror, fg_cell and fg_switches, schematic for the rest).
