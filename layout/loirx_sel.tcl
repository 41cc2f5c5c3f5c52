# ------------------------------------------------------------------------------
#  loirx_sel.tcl   Column select transmission gate
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc device {type name x y args} {
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] $args]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    delete
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    identify $name
}

proc pin {name index x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make $index
}

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) loirx_sel
load loirx_sel
snap internal

set width  4.0
set height 7.1
set xc     2.0       ;# device origins
set yn     1.7
set yp     4.5
set ymid   2.79      ;# a and b stubs between the rows
set ytap   6.62

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# Each gate contact faces its own tap row, so a and b join straight across
# the gap between the rows.
set common {guard 0 full_metal 1 nf 1 l 0.15}
device nfet_01v8 pass_n $xc $yn {*}$common w 1.2 topc 0 botc 1
device pfet_01v8 pass_p $xc $yp {*}$common w 2.4 topc 1 botc 0
select clear

# ------------------------------------------------------------------------------
#  Well and taps
# ------------------------------------------------------------------------------

rect nwell 0.2 [expr {$yp - 1.69}] [expr {$width - 0.2}] $height

rect psubdiff     0.2 0.13  [expr {$width - 0.2}] 0.57
rect psubdiffcont 0.4 0.265 [expr {$width - 0.4}] 0.435
rect locali       0.3 0.18  [expr {$width - 0.3}] 0.52
rect viali        0.5 0.265 [expr {$width - 0.5}] 0.435
rect metal1       0.2 0.1   [expr {$width - 0.2}] 0.55

rect nsubdiff     0.4 [expr {$ytap - 0.22}]  [expr {$width - 0.4}] [expr {$ytap + 0.22}]
rect nsubdiffcont 0.6 [expr {$ytap - 0.085}] [expr {$width - 0.6}] [expr {$ytap + 0.085}]
rect locali       0.5 [expr {$ytap - 0.17}]  [expr {$width - 0.5}] [expr {$ytap + 0.17}]
rect viali        0.7 [expr {$ytap - 0.085}] [expr {$width - 0.7}] [expr {$ytap + 0.085}]
rect metal1       0.2 [expr {$ytap - 0.2}]   [expr {$width - 0.2}] [expr {$ytap + 0.2}]

# ------------------------------------------------------------------------------
#  Terminals a and b
# ------------------------------------------------------------------------------

set gap_bottom [expr {$yn + 0.755}]
set gap_top    [expr {$yp - 1.38}]

foreach {side x_stub x_via} [list -1 0.45 0.7 1 [expr {$width - 0.45}] [expr {$width - 0.7}]] {
    set x_inner [expr {$xc + $side * 0.105}]
    set x_outer [expr {$xc + $side * 0.335}]
    rect metal1 $x_inner $gap_bottom $x_outer $gap_top
    rect metal1 $x_stub [expr {$ymid - 0.115}] $x_inner [expr {$ymid + 0.115}]
    via1 $x_via $ymid
}

# ------------------------------------------------------------------------------
#  Gates
# ------------------------------------------------------------------------------

set sel_y  [expr {$yn - 0.72}]
set selb_y [expr {$yp + 1.34}]
set gate_x [expr {$xc + 1.0}]

foreach y [list $sel_y $selb_y] {
    rect metal1 [expr {$xc - 0.145}] [expr {$y - 0.115}] [expr {$gate_x + 0.16}] [expr {$y + 0.115}]
    via1 $gate_x $y
}
rect metal2 [expr {$gate_x - 0.3}] 0.0 [expr {$gate_x + 0.3}] [expr {$sel_y + 0.16}]
rect metal2 [expr {$gate_x - 0.3}] [expr {$selb_y - 0.16}] [expr {$gate_x + 0.3}] $height

# ------------------------------------------------------------------------------
#  Supply vias
# ------------------------------------------------------------------------------

set rail_x [expr {$xc - 1.0}]

via1 $rail_x 0.35
via1 $rail_x $ytap
rect metal2 [expr {$rail_x - 0.3}] 0.0 [expr {$rail_x + 0.3}] 0.65
rect metal2 [expr {$rail_x - 0.3}] [expr {$ytap - 0.17}] [expr {$rail_x + 0.3}] $height

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

pin a    1 0.0 [expr {$ymid - 0.3}] 0.9 [expr {$ymid + 0.3}]
pin sel  2 [expr {$gate_x - 0.3}] 0.0 [expr {$gate_x + 0.3}] 0.6
pin selb 3 [expr {$gate_x - 0.3}] [expr {$height - 0.6}] [expr {$gate_x + 0.3}] $height
pin b    4 [expr {$width - 0.9}] [expr {$ymid - 0.3}] $width [expr {$ymid + 0.3}]
pin vdd  5 [expr {$rail_x - 0.3}] [expr {$height - 0.6}] [expr {$rail_x + 0.3}] $height
pin vss  6 [expr {$rail_x - 0.3}] 0.0 [expr {$rail_x + 0.3}] 0.6

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write loirx_sel.gds
quit -noprompt
