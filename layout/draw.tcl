snap internal
drc off
set out build/layout

# HELPERS
# Coordinates are um. A generated device is placed by the lower left corner of its
# fixed bounding box, which for a MOSFET runs along the centre line of its guard ring.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {gencell name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gencell $name {*}$args
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc mcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

proc via1 {x y} {
    box ${x}um ${y}um [expr {$x + 0.26}]um [expr {$y + 0.26}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box ${x}um ${y}um [expr {$x + 0.28}]um [expr {$y + 0.28}]um
    sky130::via2_draw
}

proc via3 {x y} {
    box ${x}um ${y}um [expr {$x + 0.32}]um [expr {$y + 0.32}]um
    sky130::via3_draw
}

proc substrate_tap {x1 y1 x2 y2} {
    rect mvpsd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect mvpsc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    mcon $x1 $y1 $x2 $y2
}

proc well_tap {x1 y1 x2 y2} {
    rect mvnsd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect mvnsc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    mcon $x1 $y1 $x2 $y2
}

# ROW HELPERS
# mos places a single-finger g5v0d10v5 device by its centre and notes where its
# source/drain strips and gate bar lie. Strips leave on the side away from the
# gate bar, because the bar's metal 1 ends 0.05 um from them.

proc mos {type name cx cy w l gate} {
    global dev
    set ring [expr {$type eq "nfet" ? 0.81 : 0.835}]
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set bar [expr {$type eq "nfet" ? 0.275 : 0.32}]
    set hx [expr {$l / 2.0 + 0.815}]
    set hy [expr {$w / 2.0 + $ring}]
    if {$gate eq "bottom"} {
        device sky130_fd_pr__${type}_g5v0d10v5 $name [expr {$cx - $hx}] [expr {$cy - $hy}] w $w l $l topc 0 botc 1
        set mid [expr {$cy + $shift}]
        set dev($name,edge) [expr {$mid + $w / 2.0}]
        set dev($name,gate) [expr {$mid - $w / 2.0 - $bar}]
    } else {
        device sky130_fd_pr__${type}_g5v0d10v5 $name [expr {$cx - $hx}] [expr {$cy - $hy}] w $w l $l topc 1 botc 0
        set mid [expr {$cy - $shift}]
        set dev($name,edge) [expr {$mid - $w / 2.0}]
        set dev($name,gate) [expr {$mid + $w / 2.0 + $bar}]
    }
    set dev($name,x) $cx
    set dev($name,left) [expr {$cx - $l / 2.0 - 0.145}]
    set dev($name,right) [expr {$cx + $l / 2.0 + 0.145}]
    set dev($name,ring) [expr {$gate eq "bottom" ? $cy + $hy : $cy - $hy}]
}

proc via1_at {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}]
}

proc via2_at {x y} {
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}]
}

# strip from a device's diffusion to a track, with a via unless y is the end of a pin
proc strip {name side y {via 1}} {
    global dev
    set x $dev($name,$side)
    set edge $dev($name,edge)
    set end [expr {$y > $edge ? $y + 0.13 : $y - 0.13}]
    rect m1 [expr {$x - 0.115}] [expr {min($edge, $end)}] [expr {$x + 0.115}] [expr {max($edge, $end)}]
    if {$via} {via1_at $x $y}
}

# strip of a substrate or well tie, with a contact where it crosses the guard ring
proc tie {name side y} {
    global dev
    strip $name $side $y
    set x $dev($name,$side)
    set ring $dev($name,ring)
    rect mcon [expr {$x - 0.085}] [expr {$ring - 0.085}] [expr {$x + 0.085}] [expr {$ring + 0.085}]
}

proc gate_via {name} {
    global dev
    via1_at $dev($name,x) $dev($name,gate)
}

proc gate_stub {name y} {
    global dev
    set x $dev($name,x)
    set bar $dev($name,gate)
    rect m1 [expr {$x - 0.13}] [expr {min($bar, $y)}] [expr {$x + 0.13}] [expr {max($bar, $y)}]
    via1_at $x $y
}

# a dummy's gate and strips joined under one plate
proc dummy {name} {
    global dev
    set bar $dev($name,gate)
    set edge $dev($name,edge)
    rect m1 [expr {$dev($name,left) - 0.115}] [expr {min($bar - 0.115, $edge)}] \
        [expr {$dev($name,right) + 0.115}] [expr {max($bar + 0.115, $edge)}]
}

proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.165}] [expr {$x + 0.19}] [expr {$y2 + 0.165}]
    via2_at $x $y1
    via2_at $x $y2
}

proc finish {cell} {
    global out
    select top cell
    port renumber
    set here [pwd]
    cd $out
    writeall force
    gds write $cell.gds
    cd $here
}

# FG_CELL
# The MIM sits lowest, with the read FET and the injector above it and the bias FET
# across the well gap to their right. Every gate contact bar faces down onto one
# short FG wire, and sources and drains leave upwards. Magic gives every FG edge
# that has no other shape on its own layer within 8 um a fringe capacitance to the
# substrate, whatever lies beneath. Each FG edge therefore faces a CG or VWP shape
# on its own layer: a CG ring on metal 4 around the top-plate strip, CG cages on
# metal 3 and metal 2 around the via stack, and VWP bars under and above the metal
# 1 wire, inside each FET between its source and drain strips.

proc fg_cell {} {
    load fg_cell -force

    set base 14.0
    set bar [expr {$base + 0.58}]
    set gap_x 12.67
    set bias_x [expr {$gap_x + 2.475}]
    set top 19.0

    # devices
    device sky130_fd_pr__cap_mim_m3_1 XCCG -3.5 0 w 12.9 l 12.9 ccov 5
    device sky130_fd_pr__pfet_g5v0d10v5 XMREAD 3.835 $base w 1 l 4 topc 0 botc 1
    device sky130_fd_pr__pfet_g5v0d10v5 XMINJ 10.065 $base w 0.42 l 0.5 topc 0 botc 1
    device sky130_fd_pr__pfet_g5v0d10v5 XMBIAS $bias_x $base w 2 l 4 topc 0 botc 1 polycov 30

    # wells
    rect nwell -6.5 -3.0 $gap_x [expr {$top + 1.0}]
    rect nwell [expr {$gap_x + 2.0}] [expr {$base - 3.5}] [expr {$bias_x + 8.6}] [expr {$top + 1.0}]
    well_tap 0.0 [expr {$top - 1.0}] 0.8 [expr {$top - 0.83}]

    # FG from the top plate down to metal 1
    rect m4 2.84 12.5 3.46 14.97
    rect m3 2.8 14.5 4.1 15.0
    via3 2.99 14.6
    via2 3.7 14.61
    rect m2 3.6 14.45 4.6 15.0
    via1 4.25 14.55
    pin FG m1 4.2 $bar [expr {$bias_x + 3.4}] [expr {$bar + 0.23}]
    rect li 12.2 [expr {$bar - 3.0}] [expr {$bias_x - 0.255}] [expr {$bar + 1.23}]

    # CG ring on metal 4, joined to the bottom-plate contact strip
    rect m4 2.1 -0.31 11.24 0.09
    rect m4 2.1 -0.31 2.5 15.7
    rect m4 3.8 -0.31 4.2 15.7
    rect m4 2.1 15.3 4.2 15.7

    # CG cages around the via stack
    rect m3 2.0 13.2 2.5 15.7
    rect m3 4.5 13.2 5.0 15.7
    rect m3 2.0 15.3 5.0 15.7
    rect m2 2.0 13.85 2.55 15.7
    rect m2 5.0 13.85 5.4 15.7
    rect m2 2.0 13.85 5.4 14.15
    rect m2 2.0 15.3 5.4 15.7
    via2 2.11 14.0

    # VWP bar under the FG wire, on the read FET's ring
    rect m1 2.0 13.85 [expr {$bias_x + 3.8}] 14.3
    mcon 6.25 [expr {$base - 0.085}] 7.05 [expr {$base + 0.085}]

    # VWP bars above the FG wire
    set low [expr {$bar + 0.37}]
    set high [expr {$bar + 0.67}]
    rect m1 4.76 $low 8.54 $high
    rect m1 9.05 $low 10.48 $high
    mcon 9.38 15.015 9.55 15.185
    rect m1 10.99 $low 11.27 [expr {$base + 2.24}]
    rect mcon 11.045 [expr {$base + 2.005}] 11.215 [expr {$base + 2.175}]
    rect m1 11.78 $low [expr {$bias_x + 0.415}] $high
    mcon 13.0 15.015 13.17 15.185
    rect m1 [expr {$bias_x + 0.925}] $low [expr {$bias_x + 4.705}] $high

    # bridge over the bias source strip
    rect m1 [expr {$bias_x - 0.005}] $low [expr {$bias_x + 0.415}] [expr {$bar + 0.77}]
    rect m1 [expr {$bias_x + 0.925}] $low [expr {$bias_x + 1.355}] [expr {$bar + 0.77}]
    rect m2 [expr {$bias_x - 0.005}] [expr {$bar + 0.365}] [expr {$bias_x + 1.355}] [expr {$bar + 0.735}]
    via1 [expr {$bias_x + 0.055}] [expr {$bar + 0.42}]
    via1 [expr {$bias_x + 1.005}] [expr {$bar + 0.42}]

    # sources and drains
    pin SR m1 4.39 [expr {$base + 1.9}] 4.62 $top
    pin DR m1 8.68 [expr {$base + 1.9}] 8.91 $top
    pin SI m1 10.62 [expr {$base + 1.3}] 10.85 $top
    pin DI m1 11.41 [expr {$base + 1.3}] 11.64 $top
    pin SB m1 [expr {$bias_x + 0.555}] [expr {$base + 2.9}] [expr {$bias_x + 0.785}] $top
    pin DB m1 [expr {$bias_x + 4.845}] [expr {$base + 2.9}] [expr {$bias_x + 5.075}] $top

    # well and substrate ties
    set ring [expr {$base + 2.67}]
    mcon 6.25 [expr {$ring - 0.085}] 7.05 [expr {$ring + 0.085}]
    pin VWP m1 6.5 $low 6.8 $top
    set ring [expr {$base + 3.67}]
    mcon [expr {$bias_x + 2.4}] [expr {$ring - 0.085}] [expr {$bias_x + 3.2}] [expr {$ring + 0.085}]
    pin NS m1 [expr {$bias_x + 2.65}] [expr {$ring - 0.1}] [expr {$bias_x + 2.95}] $top
    set tap_x [expr {$bias_x + 11.0}]
    substrate_tap $tap_x [expr {$top - 1.0}] [expr {$tap_x + 0.8}] [expr {$top - 0.83}]
    pin VSS m1 $tap_x [expr {$top - 1.2}] [expr {$tap_x + 0.8}] $top
    pin CG m3 0.0 -1.0 1.5 0.2
}

# READ_MIRROR
# The mirror row and the cascode row above it are ABBA with a dummy at each end,
# on the same centres. Both rows' strips meet on the tracks between them. The
# bias FETs, read cascode and steering form a third row, gates down onto their
# own tracks and strips up. Nets that span the channels climb on metal 3 risers
# at the left, where the ports also sit.

proc read_mirror {} {
    global dev
    load read_mirror -force

    # mirror and cascode rows
    set pitch 5.7
    set order {D1 A1 B1 B2 A2 D2}
    for {set i 0} {$i < 6} {incr i} {
        set unit [lindex $order $i]
        mos nfet XM$unit [expr {$i * $pitch}] 0.0 2 4 bottom
        mos nfet XC$unit [expr {$i * $pitch}] 6.9 2 1 top
    }

    # tracks between the rows
    set vss 2.5
    set xin 3.1
    set xout 3.7
    set min 4.3
    set mout 4.9
    foreach unit {D1 D2} {
        dummy XM$unit
        dummy XC$unit
        foreach side {left right} {
            tie XM$unit $side $vss
            tie XC$unit $side $vss
        }
    }
    tie XMA1 left $vss
    strip XMA1 right $xin
    strip XMB1 left $xout
    tie XMB1 right $vss
    tie XMB2 left $vss
    strip XMB2 right $xout
    strip XMA2 left $xin
    tie XMA2 right $vss
    strip XCA1 left $xin
    strip XCA1 right $min
    strip XCB1 left $mout
    strip XCB1 right $xout
    strip XCB2 left $xout
    strip XCB2 right $mout
    strip XCA2 left $min
    strip XCA2 right $xin

    set x_min -4.5
    set x_mout -5.3
    set x_ib -6.1
    set x_vcp -6.9
    set x_vss -7.7
    set x_pin -9.0
    track $vss $x_pin [expr {$dev(XMD2,right) + 0.18}]
    track $xin [expr {$dev(XCA1,left) - 0.18}] [expr {$dev(XCA2,right) + 0.18}]
    track $xout [expr {$dev(XMB1,left) - 0.18}] [expr {$dev(XMB2,right) + 0.18}]
    track $min $x_min [expr {$dev(XCA2,left) + 0.18}]
    track $mout $x_mout [expr {$dev(XCB2,right) + 0.18}]

    # mirror gates on MIN, cascode gates on IB
    set gate_m $dev(XMA1,gate)
    set gate_c $dev(XCA1,gate)
    foreach unit {A1 B1 B2 A2} {
        gate_via XM$unit
        gate_via XC$unit
    }
    track $gate_m $x_min $dev(XMA2,x)
    track $gate_c $x_ib $dev(XCA2,x)

    # bias, read cascode and steering
    set base 12.0
    mos nfet XNB 2.0 [expr {$base + 1.02}] 0.42 8 bottom
    mos nfet XNC 11.7 [expr {$base + 1.02}] 0.42 8 bottom
    mos nfet XSS 17.9 [expr {$base + 1.02}] 0.42 1 bottom
    mos nfet XSON 20.6 [expr {$base + 1.02}] 0.42 1 bottom
    mos pfet XSOP 25.515 [expr {$base + 1.045}] 0.42 1 bottom
    mos pfet XCAS 28.945 [expr {$base + 2.835}] 4 1 bottom
    mos pfet XPB 33.875 [expr {$base + 1.045}] 0.42 4 bottom

    # gate tracks below the third row
    set ib 9.5
    set vcp 10.1
    set test 10.7
    set testb 11.3
    gate_stub XNB $ib
    gate_stub XNC $ib
    gate_stub XSS $test
    gate_stub XSOP $test
    gate_stub XSON $testb
    gate_stub XCAS $vcp
    gate_stub XPB $vcp
    track $ib $x_pin [expr {$dev(XNC,x) + 0.13}]
    track $vcp $x_vcp [expr {$dev(XPB,x) + 0.13}]
    pin TEST m2 $x_pin [expr {$test - 0.18}] [expr {$dev(XSOP,x) + 0.13}] [expr {$test + 0.18}]
    pin TESTB m2 $x_pin [expr {$testb - 0.18}] [expr {$dev(XSON,x) + 0.13}] [expr {$testb + 0.18}]
    pin IB m2 $x_pin [expr {$ib - 0.18}] [expr {$x_pin + 0.6}] [expr {$ib + 0.18}]

    # strips above the third row
    set vss_c 18.4
    set ib_c 19.0
    set vcp_c 19.6
    set mout_c 20.2
    set iout 20.8
    set min_c 21.4
    set top 22.4
    tie XNB left $vss_c
    strip XNB right $ib_c
    tie XNC left $vss_c
    strip XNC right $vcp_c
    strip XSS left $mout_c
    strip XSS right $top 0
    strip XSON left $mout_c
    strip XSON right $iout
    strip XSOP left $mout_c
    strip XSOP right $iout
    strip XCAS left $top 0
    strip XCAS right $min_c
    tie XPB left $top
    strip XPB right $vcp_c
    track $vss_c $x_vss [expr {$dev(XNC,left) + 0.18}]
    track $ib_c $x_ib [expr {$dev(XNB,right) + 0.18}]
    track $vcp_c $x_vcp [expr {$dev(XPB,right) + 0.18}]
    track $mout_c $x_mout [expr {$dev(XSOP,left) + 0.18}]
    track $iout $x_pin [expr {$dev(XSOP,right) + 0.18}]
    track $min_c $x_pin [expr {$dev(XCAS,right) + 0.18}]

    # risers
    riser $x_min $gate_m $min_c
    via2_at $x_min $min
    riser $x_mout $mout $mout_c
    riser $x_ib $gate_c $ib_c
    via2_at $x_ib $ib
    riser $x_vcp $vcp $vcp_c
    riser $x_vss $vss $vss_c

    # ports
    set pin_x [expr {$x_pin + 0.6}]
    pin VSS m2 $x_pin [expr {$vss - 0.18}] $pin_x [expr {$vss + 0.18}]
    pin IOUT m2 $x_pin [expr {$iout - 0.18}] $pin_x [expr {$iout + 0.18}]
    pin MIN m2 $x_pin [expr {$min_c - 0.18}] $pin_x [expr {$min_c + 0.18}]
    set x $dev(XSS,right)
    pin SUM m1 [expr {$x - 0.115}] [expr {$top - 0.6}] [expr {$x + 0.115}] [expr {$top + 0.13}]
    set x $dev(XCAS,left)
    pin RDC m1 [expr {$x - 0.115}] [expr {$top - 0.6}] [expr {$x + 0.115}] [expr {$top + 0.13}]
    set x $dev(XPB,left)
    pin VDDA m1 [expr {$x - 0.18}] [expr {$top - 0.13}] [expr {$x + 0.18}] [expr {$top + 0.13}]
}

# FG_SWITCHES
# Each switch stands in a column above its own gate driver, with the driver's
# nFET and pFET side by side in the lower row and the switch above them, its gate
# stub meeting the driver output on a short segment of the channel. The switch
# pFETs and the VHI selector share one well, which the selector drains tie to
# VHI. Each driver pFET keeps its generator well, tied by its source. The
# injector-drain nFET switch stands outside that well at the right, and the VHI
# reservoir MIM beyond it.

proc fg_switches {} {
    global dev
    load fg_switches -force

    # columns: driver nFET and pFET (w l), control, switch, its type and width,
    # and the nets of its two strips
    set columns {
        {XDWP1N {0.42 4} XDWP1P {2 0.5} WP XSWP1 pfet 4 VPP VWP}
        {XDWP2N {0.42 4} XDWP2P {2 0.5} WPB XSWP2 pfet 8 VDDA VWP}
        {XDRD1N {0.42 4} XDRD1P {2 0.5} RD XSRD1 pfet 0.42 VWP DR}
        {XDRD2N {0.42 4} XDRD2P {2 0.5} RDB XSRD2 pfet 0.42 RDC DR}
        {XDBD2N {0.42 4} XDBD2P {2 0.5} BDB XSBD2 pfet 1 NS DB}
        {XDBD1N {0.42 4} XDBD1P {2 0.5} BD XSBD1 pfet 1 VDDA DB}
        {XDCG2N {0.42 4} XDCG2P {2 0.5} CGSB XSCG2 pfet 1 VDDA CG}
        {XDCG1N {0.42 4} XDCG1P {2 0.5} CGS XSCG1 pfet 1 CGO CG}
        {XDID2N {0.42 4} XDID2P {2 0.5} IDB XSID2 pfet 1 VWP DI}
        {XDID1N {2 0.5} XDID1P {0.42 4} IDB XSID1 nfet 1 VSS DI}
    }

    # rows and channel
    set base1 0.0
    set ctl -0.6
    set vss_c 4.27
    set vhi_c 4.87
    set gate_c 5.47
    set base2 7.0
    set gap 2.3
    set order {VHI VPP VDDA VWP DR RDC NS DB CG CGO DI VSS}
    set y [expr {$base2 + 10.3}]
    foreach net $order {
        set top($net) $y
        set y [expr {$y + 0.6}]
    }

    # VHI selector at the left of the switch row
    mos pfet XSEL1 -6.2 [expr {$base2 + 2.835}] 4 0.5 bottom
    mos pfet XSEL2 -3.0 [expr {$base2 + 2.835}] 4 0.5 bottom
    strip XSEL1 left $top(VPP)
    tie XSEL1 right $top(VHI)
    strip XSEL2 left $top(VDDA)
    tie XSEL2 right $top(VHI)
    foreach {name net} {XSEL1 VDDA XSEL2 VPP} {
        set x $dev($name,x)
        gate_stub $name $gate_c
        rect m2 [expr {$x - 0.18}] [expr {$gate_c - 0.18}] [expr {$x + 0.18}] [expr {$gate_c + 0.78}]
        riser $x [expr {$gate_c + 0.6}] $top($net)
    }

    # SUPPLY COMPARATOR
    # The comparator and the added selector switches extend the switch row to the
    # left, its pFETs in the switch well and its nFETs in a row lowered by 3 um.
    # pFET strips rise to the top tracks and one local track above the row, pFET
    # gates and nFET strips meet on the channel tracks, and nFET gates drop to
    # tracks below. Nets that span these zones climb on metal 3 risers.
    # device, w, l, gate net, left and right strip nets (* ties the guard ring)
    set upper {
        {XBIAS1 0.42 20 BIAS VHI* BIAS1} {XBIAS2 0.42 20 BIAS BIAS1 BIAS2} {XBIAS3 0.42 20 BIAS BIAS2 BIAS}
        {XCMPD 2 16 REF VDDA REF} {XCMPP 2 16 REF VPP CMP}
        {XSTARVEP 0.42 8 BIAS VHI* STARVEP} {XTRIGP1 0.42 1 CMP STARVEP TRIGP} {XTRIGP3 0.42 1 PICKD TRIGP VSS} {XTRIGP2 0.42 0.5 CMP TRIGP PICKD}
        {XPICKP 1 0.5 PICKD VHI* PICKP} {XDSELP1 0.42 4 PICKP VHI* GSELP} {XDSELP2 0.42 0.5 VPP GSELP VHI*}
        {XOVRP 1 0.5 VPP VDDA GSELP}
        {XDSELD1 0.42 4 PICKD VHI* GSELD} {XDSELD2 0.42 0.5 VDDA GSELD VHI*} {XOVRD 1 0.5 VDDA VPP GSELD}
        {XSELD 4 0.5 GSELD VDDA VHI*} {XSELP 4 0.5 GSELP VPP VHI*}
    }
    set lower {
        {XBIASN 2 4 BIAS BIAS VSS*} {XSINKD 1.68 16 BIAS REF VSS*} {XSINKP 1.82 16 BIAS VSS* CMP}
        {XSINKH 0.42 20 BIAS CMP HOLD} {XHOLD 0.42 0.5 PICKD HOLD VSS*} {XSTARVE 2 2 BIAS VSS* STARVE}
        {XTRIGN1 0.42 1 CMP STARVE TRIGN} {XTRIGN3 0.42 1 PICKD TRIGN VHI} {XTRIGN2 0.42 0.5 CMP TRIGN PICKD}
        {XPICKN 0.42 8 PICKD VSS* PICKP} {XDSELP3 0.42 4 PICKP GSELP NSELP} {XDSELP4 0.42 0.5 VPP NSELP VSS*}
        {XDSELD3 0.42 4 PICKD GSELD NSELD} {XDSELD4 0.42 0.5 VDDA NSELD VSS*}
    }
    set local_y 13.4
    set base3 -3.0
    array set channel {
        HOLD 1.2 STARVE 1.2 TRIGN 1.2 NSELP 1.2 NSELD 1.2 BIAS 1.8 REF 2.4 VPP 2.4 CMP 3.0
        PICKP 3.6 VSS 4.27 VHI 4.87 PICKD 5.47 VDDA 5.47 GSELP 6.07 GSELD 6.67
    }
    array set below {BIAS -3.6 PICKD -4.2 CMP -4.8 PICKP -5.4 VPP -6.0 VDDA -6.6}

    # rows, the upper one ending one gap left of XSEL1
    set width 0.0
    foreach device $upper {
        set width [expr {$width + [lindex $device 2] + 1.63 + $gap}]
    }
    set x_left [expr {$dev(XSEL1,x) - 1.065 - $width}]
    foreach row [list $upper $lower] type {pfet nfet} base [list $base2 $base3] {
        set x $x_left
        foreach device $row {
            lassign $device name w l gate left right
            set half [expr {$l / 2.0 + 0.815}]
            set cx [expr {$x + $half}]
            set ring [expr {$type eq "nfet" ? 0.81 : 0.835}]
            mos $type $name $cx [expr {$base + $w / 2.0 + $ring}] $w $l bottom
            set x [expr {$cx + $half + $gap}]
            foreach side {left right} net [list $left $right] {
                set tied [string match {*\*} $net]
                set net [string trimright $net *]
                if {$type eq "pfet"} {
                    set y [expr {[info exists top($net)] ? $top($net) : $local_y}]
                    if {$y == $local_y} {lappend local($net) $dev($name,$side)}
                } else {
                    set y $channel($net)
                    lappend chan($net) $dev($name,$side)
                }
                if {$tied} {tie $name $side $y} else {strip $name $side $y}
            }
            if {$type eq "pfet"} {
                gate_stub $name $channel($gate)
                lappend chan($gate) $dev($name,x)
            } else {
                gate_stub $name $below($gate)
                lappend low($gate) $dev($name,x)
            }
        }
    }

    # risers between the zones, beside the strip that a net leaves the row on
    foreach net {BIAS REF CMP PICKD PICKP GSELP GSELD} {
        set x [expr {[lindex $local($net) 0] + 0.6}]
        lappend local($net) $x
        lappend chan($net) $x
        if {[info exists below($net)]} {
            lappend low($net) $x
            riser $x $below($net) $local_y
            via2_at $x $channel($net)
        } else {
            riser $x $channel($net) $local_y
        }
    }
    foreach {net device} {VPP XDSELP2 VDDA XDSELD2} {
        set x [expr {$dev($device,x) + 0.6}]
        lappend chan($net) $x
        lappend low($net) $x
        riser $x $below($net) $top($net)
        via2_at $x $channel($net)
    }

    # local tracks
    foreach {zone heights} {local {} chan channel low below} {
        foreach net [array names $zone] {
            set xs [lsort -real [set ${zone}($net)]]
            if {$zone eq "local"} {
                set y $local_y
            } else {
                set y [set ${heights}($net)]
            }
            if {$net in {VSS VHI}} continue
            track $y [expr {[lindex $xs 0] - 0.18}] [expr {[lindex $xs end] + 0.18}]
        }
    }
    set x_vhi [expr {$x_left - 1.6}]
    set x_vss [expr {$x_left - 2.4}]
    set x_pin [expr {$x_left - 3.4}]

    # driver and switch columns
    set x 0.0
    set x_well [expr {$dev(XSEL1,x) - 2.0}]
    foreach column $columns {
        lassign $column nname nsize pname psize input sname stype swidth left right
        lassign $nsize nw nl
        lassign $psize pw pl
        set nhx [expr {$nl / 2.0 + 0.815}]
        set phx [expr {$pl / 2.0 + 0.815}]
        set nx [expr {$x + $nhx}]
        set px [expr {$nx + $nhx + $gap + $phx}]
        set x [expr {$px + $phx + $gap}]
        mos nfet $nname $nx [expr {$base1 + $nw / 2.0 + 0.81}] $nw $nl bottom
        mos pfet $pname $px [expr {$base1 + $pw / 2.0 + 0.835}] $pw $pl bottom
        tie $nname left $vss_c
        strip $nname right $gate_c
        strip $pname left $gate_c
        tie $pname right $vhi_c
        gate_stub $nname $ctl
        gate_stub $pname $ctl

        # control input, shared by the two injector-drain drivers
        if {[info exists ctl_x($input)]} {
            set ctl_x($input) [list [lindex $ctl_x($input) 0] $px]
        } else {
            set ctl_x($input) [list $nx $px]
        }

        # driver output and switch gate
        set sx $dev($pname,left)
        set ring [expr {$stype eq "nfet" ? 0.81 : 0.835}]
        mos $stype $sname $sx [expr {$base2 + $swidth / 2.0 + $ring}] $swidth 0.5 bottom
        gate_stub $sname $gate_c
        track $gate_c [expr {$dev($nname,right) - 0.18}] [expr {$sx + 0.18}]

        # Gate nets are labelled so that benches can probe them on a patched layout.
        box [expr {$sx - 0.1}]um [expr {$gate_c - 0.1}]um [expr {$sx + 0.1}]um [expr {$gate_c + 0.1}]um
        label G[string range $sname 2 end] c m2
        if {$stype eq "nfet"} {
            tie $sname left $top($left)
        } else {
            strip $sname left $top($left)
            set x_well [expr {$sx + 2.0}]
        }
        strip $sname right $top($right)
        lappend reach($left) $dev($sname,left)
        lappend reach($right) $dev($sname,right)
    }
    set x_end $x

    # switch well
    rect nwell [expr {$x_left - 1.0}] [expr {$base2 - 0.5}] $x_well [expr {$base2 + 10.0}]

    # control pins below the drivers
    foreach input [array names ctl_x] {
        lassign $ctl_x($input) x1 x2
        pin $input m2 [expr {$x1 - 0.18}] [expr {$ctl - 0.18}] [expr {$x2 + 0.18}] [expr {$ctl + 0.18}]
    }
    # ID drives nothing in the schematic, but it stays a port
    set x1 [lindex $ctl_x(IDB) 0]
    pin ID m2 [expr {$x1 - 0.18}] [expr {$ctl - 0.78}] [expr {$x1 + 1.0}] [expr {$ctl - 0.42}]

    # channel rails and their risers to the top tracks
    track $vss_c $x_vss $x_end
    track $vhi_c $x_vhi $x_end
    riser $x_vss $vss_c $top(VSS)
    riser $x_vhi $vhi_c $top(VHI)

    # VHI reservoir
    set mim_x [expr {$x_end + 1.0}]
    set mim_y [expr {$top(VHI) - 1.0}]
    set mim_w 30
    device sky130_fd_pr__cap_mim_m3_1 XCHI $mim_x $mim_y w $mim_w l $mim_w
    set y $top(VHI)
    rect m4 [expr {$mim_x - 2.2}] [expr {$y - 0.3}] [expr {$mim_x + 0.6}] [expr {$y + 0.3}]
    rect m3 [expr {$mim_x - 3.6}] [expr {$y - 0.3}] [expr {$mim_x - 1.45}] [expr {$y + 0.3}]
    via3 [expr {$mim_x - 2.0}] [expr {$y - 0.16}]
    via2_at [expr {$mim_x - 3.2}] $y
    set y $top(VSS)
    track $y $x_end [expr {$mim_x + $mim_w + 1.0}]
    via2_at [expr {$mim_x + $mim_w + 0.8}] $y

    # top tracks, each a port
    # Supplies run the full width. Switched nets span only their own switches,
    # which keeps their wiring capacitance low.
    foreach net $order {
        set y $top($net)
        if {$net in {VHI VPP VDDA VSS}} {
            pin $net m2 $x_pin [expr {$y - 0.18}] $x_end [expr {$y + 0.18}]
        } else {
            set xs [lsort -real $reach($net)]
            pin $net m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.18}] [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.18}]
        }
    }
}

foreach cell [split $::env(CELLS)] {
    $cell
    finish $cell
}
quit -noprompt
