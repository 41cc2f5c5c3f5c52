# ------------------------------------------------------------------------------
#  loirx_px.tcl    Column pixel tile from the drawn leaves
# ------------------------------------------------------------------------------

set cell loirx_px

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

# The channel's leaves keep the core's places. Every line that runs through
# the column is a metal4 track from the bottom edge to the top, in a channel
# along the left edge over the shifters, which use no metal above metal2.
# Horizontal taps cross under the channel on metal3. The column script
# connects row_sel of each tile to its own one of the eight row_sel tracks
# with one via3 on the tile's row_sel stub.
set vss_x        0.9
set vddhv_x      2.5
set vdd_x        4.3
set shunt_on_x   5.8
set series_on_x  6.7
set reset_on_x   7.6
set track_x      8.5
set track_pitch  0.9
set track_w      0.3

set vss_rail    1.0
set vddhv_rail  2.7
set vdd_rail    4.4
set rail_w      1.0
set strap_w     1.2
set hv_strap_w  0.8

# The shunt's source rises to the pcom plate right of the row_sel tracks.
set pcom_via_x 17.3

set lna_supply_w      0.8
set lna_via_cuts      2
set sw1_ground_w      0.8
set sw1_via_cuts      2
set shifter_supply_w  0.3
set shifter_via_cuts  1
set header_via_cuts   2

foreach leaf {loirx_lshift loirx_sw1 loirx_lna loirx_sw2 loirx_pgate loirx_sel loirx_pctl} {
    read_leaf $leaf
}

# Shifters, SW1, the LNA and SW2 as in the core
place_channel
lassign [pin xlna out] output_x output_y

# Gating right of the series shifter's input run, its outputs fanning out to
# the right in lanes of metal3 and metal2
set pctl_x 31.0
set pctl_y 7.0
place loirx_pctl xctl $pctl_x $pctl_y
set lane_x [expr {$pctl_x + [lindex $size(loirx_pctl) 0]}]

# Select beyond the lanes with its input level with lna_out, and col a
# few um further right, clear of every other line
set sel_x [expr {$lane_x + 6.0}]
set sel_y [expr {$output_y - [lindex $pins(loirx_sel,a) 1]}]
place loirx_sel xsel $sel_x $sel_y
set col_x  [expr {$sel_x + [lindex $size(loirx_sel) 0] + 3.0}]
set col_w  0.4

# Header above the LNA, right of SW2. Its vdd strap lies under the top vdd
# strap.
set pgate_x 27.0
set pgate_y [expr {$sw2_y + [lindex $size(loirx_sw2) 1] - 2.3}]
place loirx_pgate xpgate $pgate_x $pgate_y
set vdd_top [lindex [pin xpgate vdd] 1]
set vss_top [expr {$vdd_top + 2.5}]
# The tile's height is the PMUT's pitch, so that a column's rails and col
# have an array's length.
set tile_h  80.0

load $cell -silent

# The vss strap keeps its height in the core, where it lies level with the
# follower's ground pin.
set vss_strap [expr {$lna_y - 7.555}]
set strap_left 16.0

# ------------------------------------------------------------------------------
#  Channel
# ------------------------------------------------------------------------------

# Tracks end exactly at the tile's edges, which set its height for the
# column script.
proc track {x width} {
    global tile_h
    rect metal4 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] $tile_h
}

track $vss_x   $strap_w
track $vddhv_x $hv_strap_w
track $vdd_x   $strap_w
foreach x [list $shunt_on_x $series_on_x $reset_on_x] {
    track $x $track_w
}
for {set k 0} {$k < 8} {incr k} {
    track [expr {$track_x + $k * $track_pitch}] $track_w
}
track $col_x $col_w
rect metal5 [expr {$pcom_x - $pcom_w / 2.0}] 0 [expr {$pcom_x + $pcom_w / 2.0}] $tile_h

# ------------------------------------------------------------------------------
#  Supplies
# ------------------------------------------------------------------------------

set vdd_rail_end [expr {$pctl_x - 2.0}]
set vss_rail_end [expr {$sel_x + 1.6}]
run metal3 0.5 $vss_rail   $vss_rail_end $vss_rail   $rail_w
run metal3 0.5 $vddhv_rail 16.5          $vddhv_rail $rail_w
run metal3 0.5 $vdd_rail   $vdd_rail_end $vdd_rail   $rail_w
via3 $vss_x   $vss_rail   2
via3 $vddhv_x $vddhv_rail 1
via3 $vdd_x   $vdd_rail   2

run metal3 12.0 $vss_strap 28.0 $vss_strap $rail_w

# Top straps, each down to metal3 at the channel's edge and under the
# channel to its own track
set vdd_top_end [expr {$sel_x + 1.6}]
run metal4 $strap_left $vdd_top $vdd_top_end $vdd_top $strap_w
run metal4 $strap_left $vss_top 24.5         $vss_top $strap_w
foreach {track y} [list $vdd_x $vdd_top $vss_x $vss_top] {
    via3 $strap_left $y 2
    run metal3 $track $y $strap_left $y $strap_w
    via3 $track $y 2
}

# Shifters, SW1 and the LNA grounded as in the core
shifter_supplies [list vdd $vdd_rail vddhv $vddhv_rail vss $vss_rail] \
    $shifter_supply_w $shifter_via_cuts
sw1_ground $vss_rail $vss_strap $sw1_ground_w $sw1_via_cuts

# Shunt's source up to pcom, clear of the row_sel tracks
lassign [pin xsw1 pcom] x y
via2 $x $y
run metal3 $x $y $pcom_via_x $y
via3 $pcom_via_x $y
via4 $pcom_via_x $y
lna_ground $vss_strap $lna_supply_w $lna_via_cuts

# LNA supply up to the header's vdd_lna strap
lassign [pin xlna vdd] x y
lassign [pin xpgate vdd_lna] - header_y
via2 $x $y $lna_via_cuts
path metal3 [list $x $y $x $header_y] $lna_supply_w
via2 $x $header_y $lna_via_cuts

# Header's vdd strap up to the top strap at three points
foreach offset {4.0 11.0 18.0} {
    set x [expr {$pgate_x + $offset}]
    via2 $x $vdd_top $header_via_cuts
    via3 $x $vdd_top $header_via_cuts
}

sw2_supplies $vdd_top $vss_top

# Gating supplies from the rails
lassign [pin xctl vdd] x y
set drop_x [expr {$pctl_x - 2.6}]
path metal2 [list $x $y $drop_x $y $drop_x $vdd_rail]
via2 $drop_x $vdd_rail
lassign [pin xctl vss] x y
path metal2 [list $x $y $x $vss_rail]
via2 $x $vss_rail

# Select's supplies, vdd up to the top strap and vss down to the rail
lassign [pin xsel vdd] x y
set y [expr {$y + 0.9}]
path metal2 [list $x [expr {$y - 0.9}] $x $y]
via2 $x $y
path metal3 [list $x $y $x $vdd_top]
via3 $x $vdd_top
lassign [pin xsel vss] x y
set y [expr {$y - 0.9}]
path metal2 [list $x [expr {$y + 0.9}] $x $y]
via2 $x $y
path metal3 [list $x $y $x $vss_rail]
via2 $x $vss_rail

# ------------------------------------------------------------------------------
#  Frame gating
# ------------------------------------------------------------------------------

# Inputs arrive on metal3 from the channel. Their pins lie at 0.75 um, so
# the vias stand clear of the block in two staggered columns.
set step 0.9
foreach {label track shift} [list \
        series_on $series_on_x 1 \
        reset_on  $reset_on_x  2 \
        shunt_on  $shunt_on_x  1 \
        row_sel   $track_x     2] {
    lassign [pin xctl $label] x y
    set via_x [expr {$x - $shift * $step}]
    path metal2 [list $x $y $via_x $y]
    via2 $via_x $y
    if {$label eq "row_sel"} {
        run metal3 [expr {$track - 0.3}] $y $via_x $y
        set row_sel_y $y
    } else {
        via3 $track $y
        run metal3 $track $y $via_x $y
    }
}

# Outputs to the shifters drop in the first two lanes and return under the
# gating block on metal3. The inputs' last runs are the core's.
set shunt_y  5.6
set series_y 6.5
lassign [pin xls_series in] x y
set series_in_x [expr {$x + 1.5}]
path metal2 [list $x $y $series_in_x $y $series_in_x $series_y]
via2 $series_in_x $series_y
lassign [pin xctl series] x y
set lane [expr {$lane_x + 0.6}]
path metal2 [list $x $y $lane $y]
via2 $lane $y
path metal3 [list $lane $y $lane $series_y $series_in_x $series_y]

set shunt_in_x 0.9
lassign [pin xls_shunt in] x y
path metal2 [list $x $y $shunt_in_x $y $shunt_in_x $shunt_y]
via2 $shunt_in_x $shunt_y
lassign [pin xctl shunt] x y
set lane [expr {$lane_x + 1.5}]
path metal2 [list $x $y $lane $y]
via2 $lane $y
path metal3 [list $lane $y $lane $shunt_y $shunt_in_x $shunt_y]

# reset over the header to SW2, sleep to the header's gate
lassign [pin xctl reset] x y
set lane [expr {$lane_x + 2.4}]
lassign [pin xsw2 rst] rst_x rst_y
set reset_y [expr {$rst_y + 1.1}]
path metal2 [list $x $y $lane $y]
via2 $lane $y
path metal3 [list $lane $y $lane $reset_y $rst_x $reset_y]
via2 $rst_x $reset_y
path metal2 [list $rst_x $reset_y $rst_x $rst_y]

lassign [pin xctl sleep] x y
set lane [expr {$lane_x + 3.3}]
lassign [pin xpgate sleep] sleep_x sleep_y
path metal2 [list $x $y $lane $y]
via2 $lane $y
path metal3 [list $lane $y $lane $sleep_y $sleep_x $sleep_y]
via2 $sleep_x $sleep_y

# selb over the select to its upper pin, sel below it to the lower
lassign [pin xctl selb] x y
set lane [expr {$lane_x + 4.2}]
lassign [pin xsel selb] selb_x selb_y
set over_y [expr {$sel_y + [lindex $size(loirx_sel) 1] + 1.5}]
path metal2 [list $x $y $lane $y]
via2 $lane $y
path metal3 [list $lane $y $lane $over_y]
via2 $lane $over_y
path metal2 [list $lane $over_y $selb_x $over_y $selb_x $selb_y]

lassign [pin xctl sel] x y
set lane [expr {$lane_x + 5.1}]
lassign [pin xsel sel] sel_pin_x sel_pin_y
set under_y [expr {$sel_y - 1.5}]
path metal2 [list $x $y $lane $y $lane $under_y $sel_pin_x $under_y $sel_pin_x $sel_pin_y]

# ------------------------------------------------------------------------------
#  Gate drive
# ------------------------------------------------------------------------------

lassign [pin xls_shunt out] x1 y1
lassign [pin xsw1 shu_g] x2 y2
set turn_y [expr {($y1 + $y2) / 2.0}]
path metal2 [list $x1 $y1 $x1 $turn_y $x2 $turn_y $x2 $y2]
lassign [pin xls_series out] x1 y1
lassign [pin xsw1 ser_g] x2 y2
path metal2 [list $x1 $y1 $x1 $turn_y $x2 $turn_y $x2 $y2]

# ------------------------------------------------------------------------------
#  Signal path
# ------------------------------------------------------------------------------

lassign [pin xsw1 pmut] x y
path metal2 [list $x $y 0.3 $y]
set inner_y $y

lassign [pin xlna in] lna_in_x lna_in_y
path metal2 [list $input_x $input_y $lna_in_x $lna_in_y]
lassign [pin xsw2 a] x y
set branch_x [expr {$lna_x - 1.2}]
path metal2 [list $branch_x $lna_in_y $branch_x $y $x $y]

# lna_out to the select, and from SW2 down the gap on the LNA's output side
lassign [pin xsel a] x y
path metal2 [list $output_x $output_y $x $y]
lassign [pin xsw2 b] x1 y1
set gap_x [expr {($output_x + 37.0) / 2.0 + 0.3}]
path metal2 [list $x1 $y1 $gap_x $y1 $gap_x $output_y]

lassign [pin xsel b] x y
path metal2 [list $x $y $col_x $y]
via2 $col_x $y
via3 $col_x $y

# ------------------------------------------------------------------------------
#  Labels
# ------------------------------------------------------------------------------

tag metal4 vss       $vss_x       0.3 1
tag metal4 vddhv     $vddhv_x     0.3 1
tag metal4 vdd       $vdd_x       0.3 1
tag metal4 shunt_on  $shunt_on_x  0.3 1
tag metal4 series_on $series_on_x 0.3 1
tag metal4 reset_on  $reset_on_x  0.3 1
tag metal4 col       $col_x       0.3 1
tag metal5 pcom      $pcom_x      0.3 1
tag metal3 row_sel   $track_x     $row_sel_y 1
tag metal2 inner     0.3          $inner_y   1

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

puts [format "tile %.2f um tall, row_sel stub at %.3f um" $tile_h $row_sel_y]
select top cell
save $cell
gds write $cell.gds
quit -noprompt
