# ------------------------------------------------------------------------------
#  loirx_lshift.tcl    SW1 gate level shifter
# ------------------------------------------------------------------------------

set cell loirx_lshift

# Remove the previous run's top cell first, since load would read it back.
file delete -force $cell.mag
load $cell -silent
cellname delete "(UNNAMED)"
drc off
snap internal

source [file join [file dirname [info script]] shapes.tcl]

# Generate a device turned a quarter turn and centre it on (x, y)
proc device_turned {type name x y params} {
    device $type $name 0 0 $params
    select cell $name
    rotate 90
    set bounds [box values]
    set half_w [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 400.0}]
    set half_h [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 400.0}]
    move to [um [expr {$x - $half_w}]] [um [expr {$y - $half_h}]]
    select clear
}

# Local interconnect strap from a source finger to its guard ring
proc strap {x1 x2 y} {
    rect locali [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
}

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

set inv_x       1.90      ;# inverter column
set inv_n_y     2.105
set inv_p_y     4.895
set core_x      7.60      ;# axis of the cross-coupled pair
set down_dx     1.41      ;# pulldown origins from the axis
set down_y      4.76
set up_dx       1.66      ;# pullup origins from the axis
set up_y       10.20
set drive_n_x   1.60      ;# output driver, nfet upright at the left
set drive_n_y   9.30
set drive_p_x   7.74      ;# pfet turned on its side above the pullups
set drive_p_y  13.45
set height     15.20
set rail_y      1.15      ;# ground rail centre

set left_x   [expr {$core_x - $up_dx + 0.645}]    ;# outb column
set right_x  [expr {$core_x + $up_dx - 0.645}]    ;# mid and out column

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

device nfet_01v8      inv_n   $inv_x $inv_n_y {w 0.65 l 0.15 topc 1 botc 0}
device pfet_01v8      inv_p   $inv_x $inv_p_y {w 1.3 l 0.15 topc 0 botc 1}

# Drains sit on the inner fingers and gates face away from the other pair,
# so each output is one straight metal1 column.
foreach side {-1 1} name {down_outb down_out} {
    device nfet_g5v0d10v5 $name [expr {$core_x + $side * $down_dx}] $down_y \
        {w 4 l 0.5 topc 0 botc 1}
}
foreach side {-1 1} name {up_outb up_out} {
    device pfet_g5v0d10v5 $name [expr {$core_x + $side * $up_dx}] $up_y \
        {w 1 l 1 topc 1 botc 0}
}

device nfet_g5v0d10v5 drive_n $drive_n_x $drive_n_y {w 2 l 0.5 topc 0 botc 1}
# The turn puts the pfet's bottom gate contact at its left end, facing outb.
device_turned pfet_g5v0d10v5 drive_p $drive_p_x $drive_p_y {w 4 l 0.5 topc 0 botc 1}

# ------------------------------------------------------------------------------
#  Inverter
# ------------------------------------------------------------------------------

# Gates, and the input from the left edge
set in_y 3.60
rect metal1 [expr {$inv_x - 0.145}] [expr {$inv_n_y + 0.33}] \
            [expr {$inv_x + 0.145}] [expr {$inv_p_y - 0.675}]
rect metal1 0.24 [expr {$in_y - 0.15}] [expr {$inv_x + 0.145}] [expr {$in_y + 0.15}]
via1 0.40 $in_y

# Sources to their rings
strap [expr {$inv_x - 0.875}] [expr {$inv_x - 0.135}] [expr {$inv_n_y - 0.15}]
strap [expr {$inv_x - 0.875}] [expr {$inv_x - 0.135}] $inv_p_y

# Drains joined round the right-hand side
set inb_x [expr {$inv_x + 1.25}]
rect metal1 [expr {$inv_x + 0.105}] [expr {$inv_n_y - 0.30}] \
            [expr {$inb_x + 0.15}]  [expr {$inv_n_y}]
rect metal1 [expr {$inv_x + 0.105}] [expr {$inv_p_y}] \
            [expr {$inb_x + 0.15}]  [expr {$inv_p_y + 0.30}]
rect metal1 [expr {$inb_x - 0.15}] [expr {$inv_n_y - 0.465}] \
            [expr {$inb_x + 0.15}] [expr {$inv_p_y + 0.30}]

# ------------------------------------------------------------------------------
#  Pulldown gates
# ------------------------------------------------------------------------------

set in_route_y   [expr {$down_y - 2.16}]
set inb_route_y  [expr {$down_y - 2.96}]
set down_left    [expr {$core_x - $down_dx}]
set down_right   [expr {$core_x + $down_dx}]

via1 $inv_x $in_route_y
via1 $down_left $in_route_y
rect metal2 $inv_x [expr {$in_route_y - 0.15}] $down_left [expr {$in_route_y + 0.15}]

via1 $inb_x $inb_route_y
via1 $down_right $inb_route_y
rect metal1 [expr {$down_right - 0.16}] $inb_route_y \
            [expr {$down_right + 0.16}] [expr {$down_y - 2.005}]
rect metal2 $inb_x [expr {$inb_route_y - 0.15}] $down_right [expr {$inb_route_y + 0.15}]

# ------------------------------------------------------------------------------
#  Ground and low supply
# ------------------------------------------------------------------------------

set ground_x $core_x
set vdd_x    [expr {$inv_x - 0.79}]

rect metal1 0.90 [expr {$rail_y - 0.15}] [expr {$down_right + 0.95}] [expr {$rail_y + 0.15}]
mcon $inv_x $rail_y
foreach side {-1 1} {
    set x [expr {$core_x + $side * ($down_dx + 0.8)}]
    mcon $x [expr {$down_y - 2.81}]
    rect metal1 [expr {$x - 0.15}] $rail_y [expr {$x + 0.15}] [expr {$down_y - 2.81}]
    strap [expr {$core_x + $side * ($down_dx + 0.31)}] \
          [expr {$core_x + $side * ($down_dx + 1.15)}] $down_y
}
via1 $ground_x $rail_y
rect metal2 [expr {$ground_x - 0.15}] 0 [expr {$ground_x + 0.15}] $rail_y

mcon $vdd_x $inv_p_y
via1 $vdd_x $inv_p_y
rect metal2 [expr {$vdd_x - 0.15}] 0 [expr {$vdd_x + 0.15}] $inv_p_y

# ------------------------------------------------------------------------------
#  High supply
# ------------------------------------------------------------------------------

# The two pullup rings are joined in local interconnect between them.
set vddhv_x [expr {$core_x + $up_dx + 1.315}]

rect locali [expr {$core_x - 0.43}] [expr {$up_y - 0.2}] \
            [expr {$core_x + 0.43}] [expr {$up_y + 0.2}]
foreach side {-1 1} {
    strap [expr {$core_x + $side * ($up_dx + 0.56)}] \
          [expr {$core_x + $side * ($up_dx + 1.40)}] $up_y
}
mcon $vddhv_x $up_y
via1 $vddhv_x $up_y
rect metal2 [expr {$vddhv_x - 0.15}] 0 [expr {$vddhv_x + 0.15}] $up_y

# ------------------------------------------------------------------------------
#  Outputs
# ------------------------------------------------------------------------------

foreach x [list $left_x $right_x] {
    rect metal1 [expr {$x - 0.115}] [expr {$down_y + 2.0}] [expr {$x + 0.115}] [expr {$up_y - 0.5}]
    via1 $x $up_y
}
rect metal2 [expr {$left_x - 0.15}] $up_y [expr {$left_x + 0.15}] $height

# Cross-coupled pullup gates, each taken up from its outer end
set cross_low   [expr {$up_y + 1.40}]
set cross_high  [expr {$up_y + 2.05}]
set up_left     [expr {$core_x - $up_dx}]
set up_right    [expr {$core_x + $up_dx}]

rect metal1 [expr {$up_left - 0.48}] [expr {$up_y + 0.6}] \
            [expr {$up_left - 0.18}] [expr {$cross_low + 0.15}]
rect metal1 [expr {$up_left - 0.48}] [expr {$cross_low - 0.15}] \
            $right_x [expr {$cross_low + 0.15}]
via1 $right_x $cross_low
rect metal2 [expr {$right_x - 0.15}] $up_y [expr {$right_x + 0.15}] $cross_low

rect metal1 [expr {$up_right + 0.18}] [expr {$up_y + 0.6}] \
            [expr {$up_right + 0.48}] [expr {$cross_high + 0.15}]
rect metal1 $left_x [expr {$cross_high - 0.15}] \
            [expr {$up_right + 0.48}] [expr {$cross_high + 0.15}]
via1 $left_x $cross_high

# ------------------------------------------------------------------------------
#  Output driver
# ------------------------------------------------------------------------------

# Gates from outb, the nfet's under the device and the pfet's at its left end
set drive_gate_y [expr {$drive_n_y - 1.30}]
set drive_p_gate_x [expr {$drive_p_x - 2.14}]

rect metal1 [expr {$drive_n_x - 0.16}] $drive_gate_y \
            [expr {$drive_n_x + 0.16}] [expr {$drive_n_y - 1.12}]
via1 $drive_n_x $drive_gate_y
via1 $left_x $drive_gate_y
rect metal2 $drive_n_x [expr {$drive_gate_y - 0.15}] $left_x [expr {$drive_gate_y + 0.15}]

via1 $drive_p_gate_x $drive_p_y
rect metal2 $drive_p_gate_x [expr {$drive_p_y - 0.15}] $left_x [expr {$drive_p_y + 0.15}]

# Sources to their rings, and each ring to its neighbour
strap [expr {$drive_n_x - 1.15}] [expr {$drive_n_x - 0.31}] $drive_n_y
strap [expr {$drive_p_x + 1.95}] [expr {$drive_p_x + 2.86}] [expr {$drive_p_y - 0.395}]
rect locali [expr {$drive_n_x + 1.00}] [expr {$down_y + 2.66}] \
            [expr {$core_x - $down_dx - 1.00}] [expr {$down_y + 2.88}]
rect locali [expr {$drive_p_x + 2.75}] [expr {$up_y + 1.30}] \
            [expr {$drive_p_x + 2.92}] [expr {$drive_p_y - 1.05}]

# Drains to the out pin above the pfet
set out_y [expr {$drive_p_y + 1.05}]
set drive_n_drain_x [expr {$drive_n_x + 0.395}]

rect metal1 [expr {$drive_n_drain_x - 0.115}] [expr {$drive_n_y + 1.0}] \
            [expr {$drive_n_drain_x + 0.115}] [expr {$out_y + 0.15}]
rect metal1 [expr {$drive_n_drain_x - 0.115}] [expr {$out_y - 0.15}] \
            $right_x [expr {$out_y + 0.15}]
rect metal1 [expr {$right_x - 0.15}] [expr {$drive_p_y + 0.395}] \
            [expr {$right_x + 0.15}] $out_y
via1 $right_x $out_y
rect metal2 [expr {$right_x - 0.15}] $out_y [expr {$right_x + 0.15}] $height

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

pad in     0.30       $in_y
pad out    $right_x   [expr {$height - 0.3}]
pad outb   $left_x    [expr {$height - 0.3}]
pad vdd    $vdd_x     0.30
pad vddhv  $vddhv_x   0.30
pad vss    $ground_x  0.30

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
