# ------------------------------------------------------------------------------
#  loirx_col.tcl    Column of eight pixel tiles on one buffer
# ------------------------------------------------------------------------------

set cell loirx_col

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

# Pixel 0 is at the top, the far end of col, and pixel 7 just above the
# buffer. The buffer is mirrored so that its input faces col.
read_leaf loirx_px
read_leaf loirx_buf

set tile_h [lindex $size(loirx_px) 1]
lassign $size(loirx_buf) buf_w buf_h
lassign $pins(loirx_px,col)     col_x   -
lassign $pins(loirx_px,row_sel) track_x -

# Pitch of the tile's row_sel tracks, the first of which the row_sel stub's
# label marks
set track_pitch 0.9

set buf_x  [expr {$col_x - 1.0 - $buf_w}]
set buf_y  1.5
set foot_h [expr {$buf_y + $buf_h + 2.5}]
place loirx_buf xbuf $buf_x $buf_y 1

for {set k 0} {$k < 8} {incr k} {
    place loirx_px xpx$k 0 [expr {$foot_h + (7 - $k) * $tile_h}]
}

load $cell -silent

# ------------------------------------------------------------------------------
#  Row select
# ------------------------------------------------------------------------------

# Every tile carries all eight tracks, and pixel k taps track k.
for {set k 0} {$k < 8} {incr k} {
    lassign [pin xpx$k row_sel] - y
    via3 [expr {$track_x + $k * $track_pitch}] $y
}

# ------------------------------------------------------------------------------
#  Foot
# ------------------------------------------------------------------------------

# The channel's tracks continue down past the buffer to the bottom edge.
set tracks [list vss vddhv vdd shunt_on series_on reset_on]
for {set k 0} {$k < 8} {incr k} {
    lappend tracks row_sel$k
}
foreach name $tracks {
    if {[string match row_sel* $name]} {
        set x [expr {$track_x + [string range $name 7 end] * $track_pitch}]
        set width 0.3
    } else {
        set x [lindex $pins(loirx_px,$name) 0]
        set width [expr {$name eq "vddhv" ? 0.8 : ($name in {vss vdd} ? 1.2 : 0.3)}]
    }
    set track($name) $x
    rect metal4 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] $foot_h
}

# pcom's plate on down to the bottom edge
rect metal5 [expr {$pcom_x - $pcom_w / 2.0}] 0 [expr {$pcom_x + $pcom_w / 2.0}] $foot_h

# Buffer supplies on metal3 under the channel
set buf_supply_w  0.8
set buf_via_cuts  2
lassign [pin xbuf vdd] x y
via2 $x $y $buf_via_cuts
run metal3 $track(vdd) $y $x $y $buf_supply_w
via3 $track(vdd) $y $buf_via_cuts
lassign [pin xbuf vss] x y
via2 $x $y $buf_via_cuts
run metal3 $track(vss) $y $x $y $buf_supply_w
via3 $track(vss) $y $buf_via_cuts

# col down to the buffer's input
lassign [pin xbuf in] x y
rect metal4 [expr {$col_x - 0.2}] $y [expr {$col_x + 0.2}] $foot_h
via3 $col_x $y
via2 $col_x $y
path metal2 [list $x $y $col_x $y]

# out runs down to the bottom edge, where the sampling load is reached.
lassign [pin xbuf out] x y
set out_x [expr {$x - 2.0}]
set out_y 0.3
path metal2 [list $x $y $out_x $y $out_x $out_y]

# ------------------------------------------------------------------------------
#  Labels
# ------------------------------------------------------------------------------

foreach name $tracks {
    tag metal4 $name $track($name) 0.3 1
}
tag metal5 pcom $pcom_x 0.3 1
for {set k 0} {$k < 8} {incr k} {
    lassign [pin xpx$k inner] x y
    tag metal2 inner$k $x $y 1
}
tag metal2 out $out_x $out_y 1

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

puts [format "column %.2f um tall, tile %.2f um" [expr {$foot_h + 8 * $tile_h}] $tile_h]
select top cell
save $cell
gds write $cell.gds
quit -noprompt
