# ------------------------------------------------------------------------------
#  loirx_rx.tcl    Receive channel core from the drawn leaves
# ------------------------------------------------------------------------------

set cell loirx_rx

# Remove the previous run's top cell first, since load would read it back.
file delete -force $cell.mag
load $cell -silent
cellname delete "(UNNAMED)"
drc off
snap internal

source [file join [file dirname [info script]] wiring.tcl]

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

# Three supply rails on metal3 run along the bottom (vss, vddhv, vdd from the
# edge up) for the level shifters. A metal3 strap above the shifters carries
# vss to SW1, the LNA and the follower, and two metal4 straps along the top
# carry vdd and vss to SW2, the LNA and the follower. Signals stay on metal2,
# and supply drops cross them on metal3.
set core_w      67.0
set vss_rail    1.0
set vddhv_rail  2.7
set vdd_rail    4.4
set rail_w      1.0
set strap_w     1.2

# Supply wiring for twice the ff_hot current, read by the em bench. Via
# arrays are square, so a count of 2 draws four cuts.
set lna_supply_w      0.8     ;# LNA vss on metal2, vdd on metal3
set lna_via_cuts      2
set drop_w            0.8     ;# metal3 drops from the top straps
set drop_via_cuts     2
set sw1_ground_w      0.8     ;# SW1 ground between rail and strap
set sw1_via_cuts      2
set buf_supply_w      0.3
set buf_via_cuts      1
set shifter_supply_w  0.3
set shifter_via_cuts  1

foreach leaf {loirx_lshift loirx_sw1 loirx_lna loirx_sw2 loirx_buf} {
    read_leaf $leaf
}

# Shifters, SW1, the LNA and SW2, then the follower beside the LNA's output
place_channel
set vdd_top [expr {max(52.0, $sw2_y + [lindex $size(loirx_sw2) 1] + 2.4)}]
set vss_top [expr {$vdd_top + 2.5}]
set core_h  [expr {$vdd_top + 5.0}]
lassign [pin xlna out] output_x output_y
set buf_x 37.0
set buf_y [expr {$output_y - [lindex $pins(loirx_buf,in) 1]}]
place loirx_buf xbuf $buf_x $buf_y

load $cell -silent

# The vss strap runs level with the follower's ground pin.
set vss_strap [lindex [pin xbuf vss] 1]

# ------------------------------------------------------------------------------
#  Supplies
# ------------------------------------------------------------------------------

run metal3 0 $vss_rail   $core_w $vss_rail   $rail_w
run metal3 0 $vddhv_rail 30.0    $vddhv_rail $rail_w
run metal3 0 $vdd_rail   30.0    $vdd_rail   $rail_w
run metal3 12.0 $vss_strap $core_w $vss_strap $rail_w
run metal4 0 $vdd_top $core_w $vdd_top $strap_w
run metal4 0 $vss_top $core_w $vss_top $strap_w

shifter_supplies [list vdd $vdd_rail vddhv $vddhv_rail vss $vss_rail] \
    $shifter_supply_w $shifter_via_cuts

# SW1 grounds both rail and strap, the follower the strap alone. The shunt's
# source joins the ground at SW1's pins, since vss is the PMUT's common
# electrode in a single channel.
sw1_ground $vss_rail $vss_strap $sw1_ground_w $sw1_via_cuts
lassign [pin xsw1 pcom] x1 y
lassign [pin xsw1 vss] x2 -
run metal2 $x1 $y $x2 $y
lassign [pin xbuf vss] x y
via2 $x $y $buf_via_cuts

# LNA ground onto the strap, its supply up to the top
lna_ground $vss_strap $lna_supply_w $lna_via_cuts
lassign [pin xlna vdd] x y
via2 $x $y $lna_via_cuts
path metal3 [list $x $y $x $vdd_top] $lna_supply_w
via3 $x $vdd_top $lna_via_cuts

sw2_supplies $vdd_top $vss_top

lassign [pin xbuf vdd] x y
via2 $x $y $buf_via_cuts
path metal3 [list $x $y $x $vdd_top] $buf_supply_w
via3 $x $vdd_top $buf_via_cuts

# Top straps down to the rails at the core's sides
set vdd_drop 0.6
via3 $vdd_drop $vdd_top $drop_via_cuts
path metal3 [list $vdd_drop $vdd_top $vdd_drop $vdd_rail] $drop_w
set vss_drop [expr {$core_w - 0.6}]
via3 $vss_drop $vss_top $drop_via_cuts
path metal3 [list $vss_drop $vss_top $vss_drop $vss_rail] $drop_w

# ------------------------------------------------------------------------------
#  Gate drive
# ------------------------------------------------------------------------------

set control_x 0.9
lassign [pin xls_shunt in] x y
path metal2 [list $x $y $control_x $y $control_x 0.3]
lassign [pin xls_series in] x y
set series_on_x [expr {$x + 1.5}]
path metal2 [list $x $y $series_on_x $y $series_on_x 0.3]

lassign [pin xls_shunt out] x1 y1
lassign [pin xsw1 shu_g] x2 y2
set turn_y [expr {($y1 + $y2) / 2.0}]
path metal2 [list $x1 $y1 $x1 $turn_y $x2 $turn_y $x2 $y2]
lassign [pin xls_series out] x1 y1
lassign [pin xsw1 ser_g] x2 y2
path metal2 [list $x1 $y1 $x1 $turn_y $x2 $turn_y $x2 $y2]

lassign [pin xsw2 rst] x y
path metal2 [list $x $y $x $core_h]

# ------------------------------------------------------------------------------
#  Signal path
# ------------------------------------------------------------------------------

# The inner electrode leaves to the left edge, where the PMUT lands.
lassign [pin xsw1 pmut] x y
path metal2 [list $x $y 0.3 $y]
set inner_y $y

# lna_in is a short run to the LNA, with one branch up to SW2 on the
# LNA's input side, away from every lna_out wire.
lassign [pin xlna in] lna_in_x lna_in_y
path metal2 [list $input_x $input_y $lna_in_x $lna_in_y]
lassign [pin xsw2 a] x y
set branch_x [expr {$lna_x - 1.2}]
path metal2 [list $branch_x $lna_in_y $branch_x $y $x $y]

# lna_out to the follower, and from SW2 down the gap on the LNA's output side
lassign [pin xbuf in] x y
path metal2 [list $output_x $output_y $x $y]
lassign [pin xsw2 b] x1 y1
set gap_x [expr {($output_x + $buf_x) / 2.0 + 0.3}]
path metal2 [list $x1 $y1 $gap_x $y1 $gap_x $output_y]

lassign [pin xbuf out] x y
path metal2 [list $x $y $core_w $y]
set out_y $y

# ------------------------------------------------------------------------------
#  Labels
# ------------------------------------------------------------------------------

tag metal3 vdd      0.3                       $vdd_rail   1
tag metal3 vddhv    0.3                       $vddhv_rail 1
tag metal3 vss      0.3                       $vss_rail   1
tag metal2 inner    0.3                       $inner_y    1
tag metal2 out      [expr {$core_w - 0.3}]    $out_y      1
tag metal2 shunt_on $control_x                0.3         1
tag metal2 series_on $series_on_x             0.3         1
lassign [pin xsw2 rst] x y
tag metal2 reset_on $x [expr {$core_h - 0.3}] 1

# Inner nets that the benches probe
tag metal2 lna_in  [expr {($input_x + $lna_in_x) / 2.0}] $lna_in_y
tag metal2 lna_out [expr {($output_x + $gap_x) / 2.0}] $output_y
lassign [pin xsw1 shu_g] x y
tag metal2 shu_g $x [expr {$y - 0.6}]
lassign [pin xsw1 ser_g] x y
tag metal2 ser_g $x [expr {$y - 0.6}]

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
save $cell
gds write $cell.gds
quit -noprompt
