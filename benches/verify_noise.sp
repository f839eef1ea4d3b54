kud-fgtrim read path noise at the 10 nA verify, an estimate from .noise

.param vsum=1.05
.param ss_corner={vdd < 3.15} ff_corner={vdd > 3.45}
.param vsg={ss_corner ? 1.0885 : ff_corner ? 0.7815 : 0.9307} $ about 10 nA, refined below

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VHI hi 0 {vdd}
VLO lo 0 0
IIBM vdda ibm 200n
IIBC ibc 0 100n
IIBK vdda ibk 200n
IIREF iref 0 10n

* READ CELL
* FG is held by a source. The injector and bias FET have drain, source and
* well on VDDA, so the read FET is the only device of the cell that carries
* current.
VFG fg 0 {vdd - vsg}
VSR vdda sr 0
XCELL fg vdda vdda vdda vdda vdda vdda vdda sr dr 0 fg_cell

* The read switch is replaced by its on-resistance at the typical corner,
* because the kit gives a fully-on thick-oxide switch a thermal noise that can
* be negative.
RSRD dr rdc 20k $ read switch

* READ PATH
* TEST high steers the mirror to SUM, and code 16 with PARK low puts bit 4 on
* SUM. The steering switches inside the mirror and the DAC stay in. Each is in
* series with a cascode output, and its channel noise reaches SUM only in the
* ratio of that output conductance to its own, which is below 1e-6.
VIOUT iout 0 1.5
VREAD sum read_out 0
VTARGET target_out sum 0
XMIR rdc min read_out iout hi lo ibm vdda 0 read_mirror
XDAC iref lo hi lo hi lo hi lo hi hi lo lo hi target_out min ibc hi lo vdda 0 target_dac

* INTEGRATING NODE
* Reset and strobe are off, as while integrating. VSUM holds SUM at VCMP, so
* its current is the short-circuit noise current of the node, and HSENSE
* turns it into a volt per ampere for .noise. The AC drive of VSUM gives the
* node capacitance and is the nominal input of .noise, whose input-referred
* figure is not used.
XCMP sum lo hi lo hi out ibk hi lo vdda vddl 0 current_comparator
VSUM sum 0 {vsum} ac 1
HSENSE sense 0 VSUM 1
.nodeset v(xcmp.qh)=0 v(xcmp.ql)={vdd}

.control
set num_threads=1

* GATE FOR 10 NA
* Newton steps on ln(I) from the corner's starting value, with SUM moved to
* the comparator's own VCMP
let step = 0
while step < 3
  op
  let vsg_next = v(vdda) - v(fg) + ln(10n / i(vsr)) / 19
  let vcmp = v(ibk)
  alterparam vsg = $&vsg_next
  alterparam vsum = $&vcmp
  reset
  let step = step + 1
end
op
let read_na = 1e9 * i(vsr)
let target_na = 1e9 * i(vtarget)
let sum_v = v(sum)
print read_na target_na sum_v

* SUM CAPACITANCE
ac lin 1 100k 100k
let sum_cap_ff = 1e15 * abs(imag(i(vsum))) / (2 * pi * 100k)
print sum_cap_ff
set sum_cap = "$&sum_cap_ff"

* NOISE CURRENT INTO SUM
noise v(sense) vsum dec 200 1 10meg
setplot previous
let f = frequency
let density = onoise_spectrum ^ 2
let density_100_pa = 1e12 * onoise_spectrum[200 * 2]
let density_10k_pa = 1e12 * onoise_spectrum[200 * 4]
print density_100_pa density_10k_pa

* BOXCAR OF ONE INTEGRATION
* Weight sinc^2(pi f T) where the grid resolves it, below 4/T, and its mean
* 1/(2 (pi f T)^2) above, where the log grid steps over whole lobes.
let t_int = 46u
let x = pi * f * t_int
let weight = (x lt 4 * pi) * (sin(x) / x) ^ 2 + (x ge 4 * pi) * 0.5 / x ^ 2
let points = length(f)
let product = weight * density
let segment = 0.5 * (product[0, points - 2] + product[1, points - 1]) * (f[1, points - 1] - f[0, points - 2])
let noise_na_rms = 1e9 * sqrt(mean(segment) * length(segment))
let noise_pct = 100 * noise_na_rms / 10
let overdrive_sigma = 0.2 / noise_na_rms
let sum_noise_mv_rms = 1e3 * (noise_na_rms * 1n) * t_int / ($sum_cap * 1f)
print noise_na_rms noise_pct overdrive_sigma sum_noise_mv_rms
.endc
.end
