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
    mos pfet XPB 35.875 [expr {$base + 1.045}] 0.42 8 bottom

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
# The columns stand in two groups of five. In each column the switch stands
# above its gate driver, with the driver pFET over the driver nFET. The nFET
# strips pass beside the pFET to the channel tracks, and the pFET gate stub runs
# down across the nFET onto its gate bar, where the control pin meets both. The
# injector drivers are sized the other way round, and there the nFET stands to
# the right of the long pFET. All pFETs of a group share one well, tied to VHI
# by the driver sources. The upper group stands on the top tracks of the lower
# one, and nets used by both climb between them on metal 3 risers.

proc fg_switches {} {
    global dev
    load fg_switches -force

    # columns: driver nFET and pFET (w l), control, switch, its type and widths,
    # and the nets of its two strips
    # The VDDA well switch is drawn as two parallel devices of half the width to
    # keep the lower group's top tracks low.
    set groups {
        {
            {XDBD2N {0.42 4} XDBD2P {2 0.5} BDB XSBD2 pfet 1 NS DB}
            {XDWP1N {0.42 4} XDWP1P {2 0.5} WP XSWP1 pfet 4 VPP VWP}
            {XDWP2N {0.42 4} XDWP2P {2 0.5} WPB XSWP2 pfet {4 4} VDDA VWP}
            {XDRD1N {0.42 4} XDRD1P {2 0.5} RD XSRD1 pfet 0.42 VWP DR}
            {XDRD2N {0.42 4} XDRD2P {2 0.5} RDB XSRD2 pfet 0.42 RDC DR}
        }
        {
            {XDBD1N {0.42 4} XDBD1P {2 0.5} BD XSBD1 pfet 1 VDDA DB}
            {XDCG2N {0.42 4} XDCG2P {2 0.5} CGSB XSCG2 pfet 1 VDDA CG}
            {XDCG1N {0.42 4} XDCG1P {2 0.5} CGS XSCG1 pfet 1 CGO CG}
            {XDID2N {0.42 4} XDID2P {2 0.5} IDB XSID2 pfet 1 VWP DI}
            {XDID1N {2 0.5} XDID1P {0.42 4} IDB XSID1 nfet 1 VSS DI}
        }
    }

    # top tracks of each group, lowest first (nets listed together share a track)
    set levels {
        {{NS DR} {DB RDC} {VPP VWP} {VDDA}}
        {{VDDA CGO VWP VSS} {DB CG DI}}
    }

    # risers: net, x, and the track it joins in each group
    set pitch 5.7
    set x_left [expr {-$pitch / 2.0}]
    set risers [list \
        [list VHI [expr {$x_left + 0.3}] channel channel] \
        [list VSS [expr {$x_left + 1.1}] channel channel] \
        {DB 0.6 top top} {VDDA 2.0 top top} {VWP 15.8 top top}]

    # rows, from each group's own base
    # The pFET row is aligned by its top, 1.1 um of tap spacing above the
    # tallest nFET below it.
    set ctl -0.6
    set p_top 0.0
    foreach column [concat {*}$groups] {
        lassign $column nname nsize pname psize
        set p_top [expr {max($p_top, [lindex $nsize 0] + 1.62 + 1.1 + [lindex $psize 0] + 1.67)}]
    }
    set vhi_c [expr {$p_top + 0.6}]
    set vss_c [expr {$p_top + 1.2}]
    set gate_c [expr {$p_top + 1.8}]
    set base_s [expr {$gate_c + 1.0}]

    set base 0.0
    set x_right 0.0
    foreach columns $groups group_levels $levels group {0 1} {

        # Each track clears every switch that reaches it.
        set y [expr {$base + $base_s}]
        foreach level $group_levels {
            set floor [expr {$y + 0.6}]
            foreach column $columns {
                lassign $column - - - - - - stype widths left right
                if {$left in $level || $right in $level} {
                    set height [expr {[tcl::mathfunc::max {*}$widths] + ($stype eq "nfet" ? 1.62 : 1.67)}]
                    set floor [expr {max($floor, $base + $base_s + $height + 0.6)}]
                }
            }
            set y $floor
            foreach net $level {set top($group,$net) $y}
        }
        set group_top $y
        set tall 0.0

        # driver and switch columns
        set cx 0.0
        foreach column $columns {
            lassign $column nname nsize pname psize input sname stype widths left right
            lassign $nsize nw nl
            lassign $psize pw pl
            set nx $cx
            if {$nl < $pl} {set nx [expr {$cx + $pl / 2.0 + $nl / 2.0 + 1.04}]}
            mos nfet $nname $nx [expr {$base + $nw / 2.0 + 0.81}] $nw $nl bottom
            mos pfet $pname $cx [expr {$base + $p_top - $pw / 2.0 - 0.835}] $pw $pl bottom
            tie $nname left [expr {$base + $vss_c}]
            strip $nname right [expr {$base + $gate_c}]
            strip $pname left [expr {$base + $gate_c}]
            tie $pname right [expr {$base + $vhi_c}]
            gate_stub $nname [expr {$base + $ctl}]
            if {$nx == $cx} {
                rect m1 [expr {$cx - 0.13}] $dev($nname,gate) [expr {$cx + 0.13}] $dev($pname,gate)
                set gates [list $cx]
            } else {
                set x [expr {$cx - 1.0}]
                rect m1 [expr {$x - 0.13}] [expr {$base + $ctl}] [expr {$x + 0.13}] $dev($pname,gate)
                via1_at $x [expr {$base + $ctl}]
                set gates [list $x $nx]
                set id_p $pname
                set id_n $nname
            }
            lappend ctl_x($group,$input) {*}$gates

            # driver output and switch gates
            set sx $dev($pname,left)
            set ring [expr {$stype eq "nfet" ? 0.81 : 0.835}]
            set x $sx
            set names [list $sname]
            if {[llength $widths] > 1} {lappend names ${sname}B}
            foreach name $names swidth $widths {
                mos $stype $name $x [expr {$base + $base_s + $swidth / 2.0 + $ring}] $swidth 0.5 bottom
                gate_stub $name [expr {$base + $gate_c}]
                if {$stype eq "nfet"} {
                    tie $name left $top($group,$left)
                } else {
                    strip $name left $top($group,$left)
                    set switch_right [expr {$x + 1.54}]
                    set tall [expr {max($tall, $swidth + 1.67)}]
                }
                strip $name right $top($group,$right)
                lappend reach($group,$left) $dev($name,left)
                lappend reach($group,$right) $dev($name,right)
                set x [expr {$x + 2.73}]
            }
            track [expr {$base + $gate_c}] [expr {$sx - 0.18}] [expr {max($x - 2.73, $dev($nname,right)) + 0.18}]

            # Gate nets are labelled so that benches can probe them on a patched layout.
            box [expr {$sx - 0.1}]um [expr {$base + $gate_c - 0.1}]um [expr {$sx + 0.1}]um [expr {$base + $gate_c + 0.1}]um
            label G[string range $sname 2 end] c m2
            set x_right [expr {max($x_right, $dev($nname,x) + 1.4)}]
            set cx [expr {$cx + $pitch}]
        }

        # wells
        # One well under every pFET of the group. It steps up over the injector
        # drivers, whose nFET is the taller, and stops short of the injector-drain
        # nFET switch.
        set well_left [expr {$dev([lindex $columns 0 5],x) - 1.54}]
        set well_top [expr {$base + $p_top + 0.475}]
        if {[info exists id_p]} {
            set id_x [expr {$dev($id_p,x) - 3.29}]
            rect nwell $id_x [expr {$well_top - 2.09 - 0.95}] [expr {$dev($id_p,x) + 3.29}] $well_top
            unset id_p
        } else {
            set id_x [expr {$cx - $pitch + 1.54}]
        }
        rect nwell $well_left [expr {$well_top - 3.67 - 0.95}] $id_x $well_top
        rect nwell $well_left [expr {$base + $p_top}] $switch_right [expr {$base + $base_s + $tall + 0.475}]

        set group_base($group) $base
        set base [expr {$group_top + 1.3}]
    }
    set x_right [expr {max($x_right, $dev(XSID1,x) + 2.0)}]

    # control pins below the drivers
    foreach key [array names ctl_x] {
        lassign [split $key ,] group input
        set y [expr {$group_base($group) + $ctl}]
        set xs [lsort -real $ctl_x($key)]
        pin $input m2 [expr {[lindex $xs 0] - 0.6}] [expr {$y - 0.18}] [expr {[lindex $xs end] + 0.6}] [expr {$y + 0.18}]
    }
    # ID drives nothing in the schematic, but it stays a port
    set x [expr {[lindex [lsort -real $ctl_x(1,IDB)] end] + 0.6 + 0.3}]
    set y [expr {$group_base(1) + $ctl}]
    pin ID m2 $x [expr {$y - 0.18}] [expr {$x + 0.6}] [expr {$y + 0.18}]

    # channel rails, ported in the lower group
    # The injector-drain nFET switch reaches VSS through a riser at its right.
    foreach group {0 1} {
        foreach net {VHI VSS} y [list $vhi_c $vss_c] {
            set y [expr {$group_base($group) + $y}]
            set channel($group,$net) $y
            if {$group == 0} {
                pin $net m2 $x_left [expr {$y - 0.18}] $x_right [expr {$y + 0.18}]
            } else {
                track $y $x_left $x_right
            }
        }
    }
    set x [expr {$dev(XSID1,x) + 1.7}]
    riser $x $channel(1,VSS) $top(1,VSS)
    lappend reach(1,VSS) $x

    # risers between the groups
    foreach riser $risers {
        lassign $riser net x lower upper
        foreach group {0 1} kind [list $lower $upper] {
            if {$kind eq "channel"} {
                set ends($group) $channel($group,$net)
            } else {
                set ends($group) $top($group,$net)
                lappend reach($group,$net) $x
            }
        }
        riser $x $ends(0) $ends(1)
    }

    # top tracks, each net a port once
    # VPP and VDDA run to the edges. Switched nets span only their own switches,
    # which keeps their wiring capacitance low.
    set ported {VHI VSS}
    foreach group {0 1} {
        foreach level [lindex $levels $group] {
            foreach net $level {
                set y $top($group,$net)
                set xs [lsort -real $reach($group,$net)]
                set x1 [expr {[lindex $xs 0] - 0.18}]
                set x2 [expr {[lindex $xs end] + 0.18}]
                if {$group == 0 && $net eq "VPP"} {set x1 $x_left}
                if {$group == 0 && $net eq "VDDA"} {
                    set x1 $x_left
                    set x2 $x_right
                }
                if {$net in $ported} {
                    track $y $x1 $x2
                } else {
                    pin $net m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
                    lappend ported $net
                }
            }
        }
    }
}

foreach cell [split $::env(CELLS)] {
    $cell
    finish $cell
}
quit -noprompt
