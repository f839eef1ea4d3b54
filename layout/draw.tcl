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
# short FG wire, and sources and drains leave upwards. The extractor charges each
# micron of FG wire with some capacitance to the substrate even over a well, so the
# FG is kept short rather than given wider wells. An li plate on VWP shields it
# where it crosses the gap.

proc fg_cell {} {
    load fg_cell -force

    set base 14.0
    set bar [expr {$base + 0.58}]
    set gap_x 12.67
    set bias_x [expr {$gap_x + 2.475}]
    set top 19.0

    # devices
    # A narrow top-plate contact keeps metal 4 above the MIM small.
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
    pin VWP m1 6.5 [expr {$ring - 0.1}] 6.8 $top
    set ring [expr {$base + 3.67}]
    mcon [expr {$bias_x + 2.4}] [expr {$ring - 0.085}] [expr {$bias_x + 3.2}] [expr {$ring + 0.085}]
    pin NS m1 [expr {$bias_x + 2.65}] [expr {$ring - 0.1}] [expr {$bias_x + 2.95}] $top
    set tap_x [expr {$bias_x + 11.0}]
    substrate_tap $tap_x [expr {$top - 1.0}] [expr {$tap_x + 0.8}] [expr {$top - 0.83}]
    pin VSS m1 $tap_x [expr {$top - 1.2}] [expr {$tap_x + 0.8}] $top
    pin CG m3 0.0 -1.0 1.5 0.2
}

foreach cell [split $::env(CELLS)] {
    $cell
    finish $cell
}
quit -noprompt
