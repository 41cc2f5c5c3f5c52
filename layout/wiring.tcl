# ------------------------------------------------------------------------------
#  wiring.tcl    Placement and wiring procedures of the drawn blocks
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# ------------------------------------------------------------------------------
#  Column lines
# ------------------------------------------------------------------------------

# pcom, the PMUTs' common electrode, is a metal5 plate over the tile's tracks,
# shifters and SW1, where the PMUT's common contact lands, and it runs on
# down the column's foot. At 17.2 um it is 0.13 ohm a tile of 80 um.
set pcom_x  9.6
set pcom_w 17.2

# ------------------------------------------------------------------------------
#  Leaves and their pins
# ------------------------------------------------------------------------------

# A cell's size and pin centres, read from its .mag (5 nm units). Leaves
# label their pins on metal2, the pixel tile on metal2 to metal4.
proc read_leaf {leaf} {
    global pins size
    set handle [open $leaf.mag]
    set text [read $handle]
    close $handle
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline \
            {rlabel metal[234] (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\w+)} $text] {
        set pins($leaf,$name) [list [expr {($x1 + $x2) / 400.0}] \
                                    [expr {($y1 + $y2) / 400.0}]]
    }
    load $leaf -silent
    select top cell
    set bounds [box values]
    set size($leaf) [list [expr {[lindex $bounds 2] / 200.0}] \
                          [expr {[lindex $bounds 3] / 200.0}]]
}

# Place a leaf with its lower-left corner at (x, y), mirrored left to right
# when asked, and keep its placement for pin lookup.
proc place {leaf name x y {mirror 0}} {
    global cell placed
    load $cell -silent
    box [um $x] [um $y] [um $x] [um $y]
    getcell $leaf
    identify $name
    if {$mirror} {
        sideways
    }
    select clear
    set placed($name) [list $leaf $x $y $mirror]
}

proc pin {name label} {
    global placed pins size
    lassign $placed($name) leaf x y mirror
    lassign $pins($leaf,$label) px py
    if {$mirror} {
        set px [expr {[lindex $size($leaf) 0] - $px}]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# ------------------------------------------------------------------------------
#  Wiring
# ------------------------------------------------------------------------------

# Straight run on one layer between two points on a line
proc run {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] \
                [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# Path through a list of points, one layer, right angles only
proc path {layer points {width 0.3}} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        run $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                   [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $width
    }
}

# Square array of cuts x cuts vias centred on (x, y), with its metal pads
proc via_array {via below above x y cuts} {
    set half [expr {0.2 * $cuts}]
    set pad  [expr {$half + 0.1}]
    rect $below [expr {$x - $pad}]  [expr {$y - $pad}]  [expr {$x + $pad}]  [expr {$y + $pad}]
    rect $above [expr {$x - $pad}]  [expr {$y - $pad}]  [expr {$x + $pad}]  [expr {$y + $pad}]
    rect $via   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via2 {x y {cuts 1}} {
    via_array via2 metal2 metal3 $x $y $cuts
}

proc via3 {x y {cuts 1}} {
    via_array via3 metal3 metal4 $x $y $cuts
}

# One via4 cut. Magic's via4 area holds the metal4 enclosure, so it is drawn
# 1.2 um square for the 0.8 um cut.
proc via4 {x y} {
    rect metal4 [expr {$x - 0.6}]  [expr {$y - 0.6}]  [expr {$x + 0.6}]  [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    rect via4   [expr {$x - 0.6}]  [expr {$y - 0.6}]  [expr {$x + 0.6}]  [expr {$y + 0.6}]
}

proc tag {layer name x y {port 0}} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c $layer
    if {$port} {
        port make
    }
}

# ------------------------------------------------------------------------------
#  Channel supplies, shared by the core and the pixel tile
# ------------------------------------------------------------------------------

# Both shifters' supplies down to the three metal3 rails
proc shifter_supplies {rails width cuts} {
    foreach name {xls_shunt xls_series} {
        foreach {label rail} $rails {
            lassign [pin $name $label] x y
            path metal2 [list $x $y $x $rail] $width
            via2 $x $rail $cuts
        }
    }
}

# SW1's ground to both the rail and the strap
proc sw1_ground {rail strap width cuts} {
    lassign [pin xsw1 vss] x y
    path metal2 [list $x $y $x $rail] $width
    via2 $x $rail $cuts
    via2 $x $strap $cuts
}

# LNA ground onto the strap. The run widens away from the series shifter,
# whose edge lies 0.55 um to its left.
proc lna_ground {strap width cuts} {
    lassign [pin xlna vss] x y
    set x [expr {$x + ($width - 0.3) / 2.0}]
    path metal2 [list $x $y $x $strap] $width
    via2 $x $strap $cuts
}

# SW2's supply up to the top strap, its ground jogging clear of the supply
# before rising to the ground strap
proc sw2_supplies {vdd_top vss_top} {
    lassign [pin xsw2 vdd] x y
    via2 $x $y
    path metal3 [list $x $y $x $vdd_top]
    via3 $x $vdd_top
    lassign [pin xsw2 vss] x y
    set jog_y [expr {$y - 1.1}]
    set jog_x [expr {$x + 1.6}]
    path metal2 [list $x $y $x $jog_y $jog_x $jog_y]
    via2 $jog_x $jog_y
    path metal3 [list $jog_x $jog_y $jog_x $vss_top]
    via3 $jog_x $vss_top
}

# ------------------------------------------------------------------------------
#  Channel placement, shared by the core and the pixel tile
# ------------------------------------------------------------------------------

# Twin shifters, mirrored about the gap between them. Their 5 V n-wells face
# each other across it, so it is wider than the 2 um that they need. SW1 puts
# its ground pin in the gap, and the LNA's input pin lies level with SW1's
# output, so lna_in is a short straight run. The LNA overhangs the series
# shifter, so both rise with a taller shifter. SW2 sits above the LNA's input
# side. The positions that the wiring needs are set in the caller.
proc place_channel {} {
    global size pins
    foreach name {series_x gap_mid sw1_x sw1_y input_x input_y lna_x lna_y sw2_y} {
        upvar 1 $name $name
    }
    set shifter_w [lindex $size(loirx_lshift) 0]
    set series_x  [expr {2.0 + $shifter_w + 2.2}]
    set gap_mid   [expr {2.0 + $shifter_w + 1.1}]
    place loirx_lshift xls_shunt  2.0       7.0
    place loirx_lshift xls_series $series_x 7.0 1

    set shifter_top [expr {7.0 + [lindex $size(loirx_lshift) 1]}]
    set sw1_y [expr {max(27.0, $shifter_top + 7.0)}]
    set sw1_x [expr {$gap_mid - [lindex $pins(loirx_sw1,vss) 0]}]
    place loirx_sw1 xsw1 $sw1_x $sw1_y
    lassign [pin xsw1 lna_in] input_x input_y
    set lna_x 22.0
    set lna_y [expr {$input_y - [lindex $pins(loirx_lna,in) 1]}]
    place loirx_lna xlna $lna_x $lna_y

    set sw2_y [expr {$lna_y + [lindex $size(loirx_lna) 1] + 2.5}]
    place loirx_sw2 xsw2 20.5 $sw2_y
}
