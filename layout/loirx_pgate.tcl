# ------------------------------------------------------------------------------
#  loirx_pgate.tcl   High-threshold header on the LNA supply
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc device {type name x y args} {
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] $args]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    delete
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def child 0 0
    identify $name
}

# Column of via1 cuts centred on (x, y). Magic's via1 holds a 0.055 um border
# around each 0.15 um cut, so n cuts at the 0.32 um pitch need 0.32 n - 0.06 um.
# The metal1 is widened to the via and runs 0.03 um past its ends (via.5a).
proc via1_column {x y cuts} {
    set half [expr {(0.32 * $cuts - 0.04) / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half - 0.03}] [expr {$x + 0.13}] [expr {$y + $half + 0.03}]
    rect via1   [expr {$x - 0.13}] [expr {$y - $half}]        [expr {$x + 0.13}] [expr {$y + $half}]
}

proc pin {name index x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make $index
}

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) loirx_pgate
load loirx_pgate
snap internal

set width    22.0
set height   11.0
set xd       11.23     ;# device origin, the middle of the row
set yd       5.5
set fingers  40
set finger_w 10.0
set pitch    0.48      ;# generator's column pitch at L 0.15 um

# Wire sizes for twice the ff_hot current, read by the em bench. A column
# takes at most two of the 40 fingers, yet its own cuts carry the whole current.
set header_strap_w   2.0     ;# metal2 source and drain straps
set header_via_cuts  6       ;# via1 cuts on every diffusion column

# ------------------------------------------------------------------------------
#  Device
# ------------------------------------------------------------------------------

# One row of 10 um fingers with its gate contacts alternating top and bottom
device pfet_01v8_hvt header $xd $yd w $finger_w l 0.15 nf $fingers \
    guard 0 topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
select clear

set first_column [expr {$xd - $fingers * $pitch / 2.0}]
set last_column  [expr {$xd + $fingers * $pitch / 2.0}]
set diff_top     [expr {$yd + $finger_w / 2.0}]
set diff_bottom  [expr {$yd - $finger_w / 2.0}]

# ------------------------------------------------------------------------------
#  Well and tap
# ------------------------------------------------------------------------------

# A tap at each end keeps every finger within 15 um of one (LU.3).
set tap_left  [expr {$first_column - 0.77}]
set tap_right [expr {$last_column + 0.77}]

rect nwell [expr {$tap_left - 0.4}] [expr {$yd - 5.5}] [expr {$tap_right + 0.4}] [expr {$yd + 5.5}]

foreach x [list $tap_left $tap_right] {
    rect nsubdiff     [expr {$x - 0.22}]  [expr {$diff_bottom + 0.2}] \
                      [expr {$x + 0.22}]  [expr {$diff_top - 0.2}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$diff_bottom + 0.4}] \
                      [expr {$x + 0.085}] [expr {$diff_top - 0.4}]
    rect locali       [expr {$x - 0.17}]  [expr {$diff_bottom + 0.3}] \
                      [expr {$x + 0.17}]  [expr {$diff_top - 0.3}]
    rect viali        [expr {$x - 0.085}] [expr {$diff_bottom + 0.5}] \
                      [expr {$x + 0.085}] [expr {$diff_top - 0.5}]
    rect metal1       [expr {$x - 0.2}]   [expr {$diff_bottom + 0.4}] \
                      [expr {$x + 0.2}]   [expr {$diff_top - 0.4}]
}

# ------------------------------------------------------------------------------
#  Source and drain straps
# ------------------------------------------------------------------------------

# Even columns, the outer two included, are sources on vdd and odd columns
# drains on vdd_lna. Each strap crosses the whole row and takes via1 only
# from its own columns, vdd in the upper half and vdd_lna in the lower.
set vdd_y     [expr {$diff_top - 0.2 - $header_strap_w / 2.0}]
set vdd_lna_y [expr {$diff_bottom + 0.2 + $header_strap_w / 2.0}]

for {set column 0} {$column <= $fingers} {incr column} {
    set x [expr {$first_column + $column * $pitch}]
    if {$column % 2 == 0} {
        via1_column $x $vdd_y $header_via_cuts
    } else {
        via1_column $x $vdd_lna_y $header_via_cuts
    }
}
via1_column $tap_left  $vdd_y $header_via_cuts
via1_column $tap_right $vdd_y $header_via_cuts

# ------------------------------------------------------------------------------
#  Gate
# ------------------------------------------------------------------------------

# Both rows of gate contacts join at the left end, beyond the tap.
set gate_x      [expr {$tap_left - 0.65}]
set gate_top    [expr {$diff_top + 0.205}]
set gate_bottom [expr {$diff_bottom - 0.205}]

set gate_left  [expr {$gate_x - 0.2}]
set gate_right [expr {$last_column - 0.1}]

rect metal1 $gate_left $gate_top                      $gate_right             [expr {$gate_top + 0.23}]
rect metal1 $gate_left [expr {$gate_bottom - 0.23}]   $gate_right             $gate_bottom
rect metal1 $gate_left [expr {$gate_bottom - 0.23}]   [expr {$gate_x + 0.2}]  [expr {$gate_top + 0.23}]
via1_column $gate_x $yd 1
rect metal2 0.0 [expr {$yd - 0.3}] [expr {$gate_x + 0.2}] [expr {$yd + 0.3}]

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

set half_strap [expr {$header_strap_w / 2.0}]

pin sleep   1 0.0 [expr {$yd - 0.3}] 0.6 [expr {$yd + 0.3}]
pin vdd_lna 2 0.0 [expr {$vdd_lna_y - $half_strap}] $width [expr {$vdd_lna_y + $half_strap}]
pin vdd     3 0.0 [expr {$vdd_y - $half_strap}]     $width [expr {$vdd_y + $half_strap}]

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write loirx_pgate.gds
quit -noprompt
