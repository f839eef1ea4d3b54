# Injection continues under a reset held without a clock

The review of the staged sequencer worked a case in which the tester asserts rst_n in the middle of a pulse and stops the clock, with VPP present. The switch register steps out only on clock edges, so the injector drain stayed on VSS and the cell kept injecting, about 24 uV of FG a microsecond at tt, into a cell that cannot be erased.

Cause: the reverse step-out order was taken by every switch control, the injector drain included, from the clock.

Fix: p_id is gated by the synchronised reset, so rst_n takes the injector drain back at once. That is the first step out in any state; the other switches still step out one clock apart once the clock runs. The sequencer bench case reset_no_clock holds rst_n with the clock stopped for ten periods and checks that p_id stays low, and the reset cases check that p_id falls with rst_n and the rest follow in order.
