Read mirror output steered to SUM against IOUT

.param vdd=3.3
.param vsum=1.1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/read_mirror.spice

* One copy of the mirror for each state and read current, so a single operating
* point gives every figure.
.subckt steer_copy SUM IOUT TEST TESTB VDDA iread=100n
IIB VDDA IB 200n
IREAD VDDA RDC {iread}
XMIR RDC MIN SUM IOUT TEST TESTB IB VDDA 0 read_mirror
.ends steer_copy

* SUPPLIES
VDDA vdda 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 0

* OUTPUTS
* SUM at the comparator's input level, IOUT at either end of its range
VSUM sum 0 {vsum}
VIOUT_MID iout_mid 0 1.5
VIOUT_LOW iout_low 0 0.5
VIOUT_HIGH iout_high 0 {vdd-0.5}

* VERIFY STATE
VSUM_A sum sum_a 0
VSUM_B sum sum_b 0
XVA sum_a iout_mid high low vdda steer_copy iread=100n
XVB sum_b iout_mid high low vdda steer_copy iread=10n

* MISSION STATE
VLOW_A iout_low low_a 0
VHIGH_A iout_high high_a 0
VLOW_B iout_low low_b 0
VHIGH_B iout_high high_b 0
XMLA sum low_a low high vdda steer_copy iread=100n
XMHA sum high_a low high vdda steer_copy iread=100n
XMLB sum low_b low high vdda steer_copy iread=10n
XMHB sum high_b low high vdda steer_copy iread=10n

.control
set num_threads=1
op
let err_low_100n = 100*abs(i(vlow_a)/i(vsum_a) - 1)
let err_high_100n = 100*abs(i(vhigh_a)/i(vsum_a) - 1)
let err_low_10n = 100*abs(i(vlow_b)/i(vsum_b) - 1)
let err_high_10n = 100*abs(i(vhigh_b)/i(vsum_b) - 1)
let isum_100n_na = i(vsum_a)/1n
let isum_10n_na = i(vsum_b)/1n
let steer_error_pct = max(max(err_low_100n, err_high_100n), max(err_low_10n, err_high_10n))
print isum_100n_na isum_10n_na
print err_low_100n err_high_100n err_low_10n err_high_10n
print steer_error_pct
.endc

.end
