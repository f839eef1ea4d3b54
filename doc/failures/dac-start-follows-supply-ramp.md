# DAC start-up kick followed the VDDA ramp rate

At the 10 nA decade code 16 read +24.8% (ss_cold) and +40.1% (ff_hot) 100 us after VDDA settled, and +496% to +684% at 1 nA (design review, rows V3).

Cause: the slope-released assist kicked the gate line for as long as the line was still moving, and the line moves with the VDDA ramp as much as with its own settling. The overshoot therefore scaled with the ramp rate. Bounding the kick by a multiple of the line's current does not help either, because the whole line is 5.4 pF on 110 nS at 10 nA, a time constant of 50 us.

Fix: the assist was replaced by a start-up buffer. The bit stacks sit on their own gate line, and for a window of 110 to 130 us after EN rises a unity-gain buffer drives that line to the reference pin, which then settles alone three times faster. The pin is held at VSS in mission and for about 6 us after EN rises, so it always settles from below.

The buffer met these failures on the way, each in a single schematic run:

| Failure | Cause | Fix |
|---|---|---|
| slope-released kick too slow at 10 nA | the slope detector's own current is IREF-sized | buffer on a separate line |
| 2 to 4 mV on the line at the end of the window | the buffer's tail was cut at hand-over and its sources coupled onto the line | the buffer stays biased through test mode |
| no operating point, transient fallback left the window open | open-loop idle buffer output | output parked at VDDA after the window |
| line lifted by 13 mV at ff_hot | parked at once at the end of the window | the park waits for a second threshold on TIME |
| pin above its settling point after a supply ramp | gate capacitance couples the pin to VDDA, and only IREF pulls it down | pin held at VSS in mission and for 6 us after EN |
| no operating point at ss_cold | mission pull-ups gated by EN were on during stepping | their gate comes from ENB through a local inverter |
| window over before the DAC had settled at 1 nA | window timed too early | window of 110 to 130 us |
| mission current over budget | IB_MIR at 265 nA stays on in mission | IB_MIR at L = 8, about 140 nA |

The buffer keeps about 2 uA of VDDA current in test mode. The 1 uA decade reads its pin 0.14 V low with a compliant source and is not served by the buffer.
