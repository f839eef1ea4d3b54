kud-fgtrim target DAC start-up from a discharged state, code 16

* SUPPLY AND REFERENCES
* Every node starts at 0 V. Both sinks scale with VDDA and lose their
* compliance near 0 V, as a reference generated from VDDA would.
VDDA vdda 0 pwl(0 0 10u 0 20u {vdd})
BIREF iref 0 i = 100n * min(max(v(vdda) / {vdd}, 0), 1) * tanh(v(iref) / 0.1)
BIB ib 0 i = 100n * min(max(v(vdda) / {vdd}, 0), 1) * tanh(v(ib) / 0.1)

* OUTPUTS
VOUT out 0 1.0
VMIN min 0 1.0

* CODE 16, CONTROLS RISING WITH VDDA
VLO lo 0 0
VHI hi 0 pwl(0 0 10u 0 20u {vdd})
XDAC iref lo hi lo hi lo hi lo hi hi lo lo hi out min ib hi lo vdda 0 target_dac

.option num_threads=1
.control
tran 50n 400u 0 200n
* strobe 100 us after VDDA settles, as in the boot bench
meas tran dac_strobe find i(VOUT) at=120u
meas tran dac_settled avg i(VOUT) from=380u to=400u
* end of the start-up buffer's window, counted from the end of the VDDA ramp
meas tran window_end when v(xdac.xassist.win)=1.5 fall=1
let window_us = 1e6 * (window_end - 20u)
let start_error_pct = 100 * (dac_strobe / dac_settled - 1)
let dac_settled_na = 1e9 * dac_settled
print start_error_pct dac_settled_na window_us
.endc
.end
