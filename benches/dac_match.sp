kud-fgtrim target DAC: code 16 against the reference, assist leakage, and unit gm/I and code errors on single-finger stacks

.param code=16 iref=100n

* SUPPLY AND REFERENCES
VDDA vdda 0 {vdd}
IIREF iref 0 {iref}
IIB ib 0 100n
IIREFU irefu 0 {iref}
IIBU ibu 0 100n

* OUTPUTS
* held near the comparator's VCMP, where SUM sits while it integrates
VOUT out 0 1.0
VMIN min 0 1.0
VOUTU outu 0 1.0
VMINU minu 0 1.0

* CODE
VPARK park 0 0
VPARKB parkb 0 {vdd}
VB0 b0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VB0B b0b 0 {vdd - vdd*(floor(code/1) - 2*floor(code/2))}
VB1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VB1B b1b 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
VB2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VB2B b2b 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
VB3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VB3B b3b 0 {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
VB4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VB4B b4b 0 {vdd - vdd*(floor(code/16) - 2*floor(code/32))}

* The fingered DAC of the top level is right at code 16 alone. Every other
* code, and the unit's gm/I, are read from single-finger stacks.
.include spice/target_dac_unit.spice
XDAC iref b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b park parkb out min ib vdda 0 vdda 0 target_dac
XUNIT irefu b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b park parkb outu minu ibu vdda 0 vdda 0 target_dac_unit

.option num_threads=1
.control
* CODE 16 AND THE GATE LINE
op
let code16_error_pct = 100 * (i(VOUT) / 100n - 1)
let unit_code16_error_pct = 100 * (i(VOUTU) / 100n - 1)
let gate_line = v(irefu)

* START-UP BUFFER LEAKAGE
* Junctions and channels of the buffer's devices on the pin and the gate line,
* counted as leaving them. ngspice signs ibd in the forward direction of each
* device's own junction and gives a pFET's id out of its drain.
let s1n_leak = -@m.xdac.xassist.xs1n.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xdac.xassist.xs1n.msky130_fd_pr__nfet_g5v0d10v5[ibs]
let pd_leak = @m.xdac.xassist.xpd.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdac.xassist.xpd.msky130_fd_pr__nfet_g5v0d10v5[ibd]
let s2p_leak = @m.xdac.xassist.xs2p.msky130_fd_pr__pfet_g5v0d10v5[ibd] - @m.xdac.xassist.xs2p.msky130_fd_pr__pfet_g5v0d10v5[id]
let assist_leak_pa = 1e12 * (s1n_leak + pd_leak + s2p_leak)
print code16_error_pct unit_code16_error_pct assist_leak_pa

* UNIT GM/I
* The reference stack runs at the bit-0 current density, so a 1% step of
* IREF and the gate-line step it causes give the unit's gm/I.
alterparam iref=101n
reset
op
let gm_over_i = ln(1.01) / (op1.gate_line - v(irefu))
print gm_over_i
alterparam iref=100n

* SYSTEMATIC CODE ERRORS
alterparam code=1
reset
op
let code1_error_pct = 100 * (i(VOUTU) / (100n / 16) - 1)
print code1_error_pct
alterparam code=8
reset
op
let code8_error_pct = 100 * (i(VOUTU) / (100n / 2) - 1)
print code8_error_pct
alterparam code=15
reset
op
let code15_error_pct = 100 * (i(VOUTU) / (100n * 15 / 16) - 1)
print code15_error_pct
alterparam code=31
reset
op
let code31_error_pct = 100 * (i(VOUTU) / (100n * 31 / 16) - 1)
print code31_error_pct
.endc
.end
