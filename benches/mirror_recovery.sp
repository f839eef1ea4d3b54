Read mirror recovery from the parked state at 10 nA

.param vdd=3.3
.param iread=10n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/read_mirror.spice

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
IIB vdda ib 200n
VTEST test 0 {vdd}
VTESTB testb 0 0
VSUM sum 0 1.1
VIOUT iout 0 1.5

* PARKED, THEN READ
* While parked the read drain is open and the DAC current holds the mirror input.
* At 10 us both hand over in 100 ns, the read current into RDC and the DAC
* current back to SUM.
IREAD vdda rdc pwl(0 0 10u 0 10.1u {iread})
IPARK vdda min pwl(0 {iread} 10u {iread} 10.1u 0)

XMIR rdc min sum iout test testb ib vdda 0 read_mirror

.control
set num_threads=1
tran 5n 40u
meas tran iend avg i(vsum) from=35u to=40u
let settled = abs(i(vsum)/iend - 1) - 0.002
meas tran tlast when settled=0 cross=last
let recovery_us = (tlast - 10u)/1u
print recovery_us
.endc

.end
