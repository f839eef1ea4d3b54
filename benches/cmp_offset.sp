kud-fgtrim current comparator offset, untrimmed, at the 100 nA and 10 nA verify timing

.param idiff=0 strobe=20u

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBK vdda ib 200n

* READ LESS TARGET
* The DAC sources into SUM and the mirror sinks from it, so a read current
* above the target is a net current out of SUM and must give OUT high.
ISUM sum 0 {idiff}
CLOAD sum 0 50f $ DAC and mirror outputs with the extracted mirror

* SEQUENCER TIMING
* Reset for 4 us, then a 1 us strobe at 20 us (100 nA) or 50 us (10 nA). The
* decision is read from the hold latch half a microsecond after the strobe.
VRST rst_s 0 PULSE({vdd} 0 4u 10n 10n 1 2)
VRSTB rstb_s 0 PULSE(0 {vdd} 4u 10n 10n 1 2)
VCLK clk_s 0 PULSE(0 {vdd} {strobe} 10n 10n 1u 2)
VCLKB clkb_s 0 PULSE({vdd} 0 {strobe} 10n 10n 1u 2)
RRST rst_s rst 1k
RRSTB rstb_s rstb 1k
RCLK clk_s clk 1k
RCLKB clkb_s clkb 1k

XCMP sum rst rstb clk clkb out ib vdda 0 vdda vddl 0 current_comparator
CBRIDGE out 0 5f

* The decision latch has no preferred state, so the operating point is
* steered away from its metastable point.
.nodeset v(xcmp.qh)=0 v(xcmp.ql)={vdd}

.save v(out) v(vddl)

.control
set num_threads=1

* OFFSET SEARCH
* Bisection on the net current over +-2 nA, 12 steps to about 1 pA. A window
* in which every decision came out alike leaves no figure, because its end
* would pass for an offset.
foreach strobe_us 20 50
  let low = -2n
  let high = 2n
  let seen_high = 0
  let seen_low = 0
  let step = 0
  let strobe_time = $strobe_us * 1u
  let stop_time = strobe_time + 1.5u
  alterparam strobe = $&strobe_time
  while step < 12
    let middle = (low + high) / 2
    alterparam idiff = $&middle
    reset
    tran 20n $&stop_time
    let decision = v(out)[length(v(out)) - 1]
    if decision > 0.5 * v(vddl)[0]
      let high = middle
      let seen_high = 1
    else
      let low = middle
      let seen_low = 1
    end
    let step = step + 1
  end

  if seen_high * seen_low > 0
    if strobe_time < 30u
      let offset_na = 1e9 * (low + high) / 2
      let offset_pct = 100 * offset_na / 100
      print offset_na offset_pct
    else
      let offset_10n_na = 1e9 * (low + high) / 2
      let offset_10n_pct = 100 * offset_10n_na / 10
      print offset_10n_na offset_10n_pct
    end
  else
    echo no decision change within +-2 nA at the $strobe_us us strobe
  end
end
.endc
.end
