# ------------------------------------------------------------------------------
#  loirx_lna.tcl   Inverter LNA with MIM feedback capacitor
# ------------------------------------------------------------------------------

set cell loirx_lna

cellname create $cell
load $cell
cellname delete (UNNAMED)
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# kit device with its origin at (x, y)
proc device {type name x y params} {
    box 0 0 0 0
    set values [dict merge [sky130::${type}_defaults] $params]
    magic::gencell sky130::$type $name {*}$values
    set def [instance list celldef $name]
    select cell $name
    delete
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0
    identify $name
    select clear
}

proc pad {name index x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make $index
}

# via1 array of columns x rows cuts centred on (x, y), with metal1 and metal2
# pads around it
proc via1_array {x y columns rows} {
    set half_w [expr {(0.32 * $columns + 0.04) / 2.0}]
    set half_h [expr {(0.32 * $rows + 0.04) / 2.0}]
    rect metal1 [expr {$x - $half_w - 0.05}] [expr {$y - $half_h - 0.05}] \
                [expr {$x + $half_w + 0.05}] [expr {$y + $half_h + 0.05}]
    rect metal2 [expr {$x - $half_w - 0.05}] [expr {$y - $half_h - 0.05}] \
                [expr {$x + $half_w + 0.05}] [expr {$y + $half_h + 0.05}]
    rect via1   [expr {$x - $half_w}] [expr {$y - $half_h}] \
                [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

set width   12.2
set height  17.3
set px      5.0       ;# pfet row centre
set py      11.3
set nx      5.0       ;# nfet row centre
set ny      5.4
set ppitch  0.79      ;# pfet finger pitch, L 0.5 um
set npitch  0.64      ;# nfet finger pitch, L 0.35 um
set pstrap  14.7      ;# out strap above the pfet row
set nstrap  1.9       ;# out strap below the nfet row

set pfet    sky130_fd_pr__pfet_01v8_lvt
set nfet    sky130_fd_pr__nfet_01v8_lvt

# Wire sizes for twice the ff_hot current, read by the em bench
set lna_column_w        0.36    ;# metal1 on every diffusion column
# The out via1 arrays are one cut wide, because a 2 x 2 array on the nfet's
# 0.64 um pitch would come within 0.07 um of the source column beside it.
# Four cuts in a column keep the count, and the nfet strap sits 0.25 um
# higher so that they clear the vss rail.
set lna_drain_via1_cols 1       ;# via1 array on each out column
set lna_drain_via1_rows 4
set lna_drain_strap_w   0.8     ;# metal2 out straps above and below the rows
set lna_out_bus_w       0.8     ;# metal2 out bus on the right edge
set lna_rail_w          1.0     ;# metal2 vdd and vss rails

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# Dummies share the outer source diffusion at their row's finger pitch, so
# each dummy origin sits 2.5 pitches from the row centre. The generator
# offsets its origin by the gate contact, hence the y shifts.
# The generator's source columns are the out columns here, so viasrc sets
# their metal1. It covers three quarters of each out column from the strap
# end and stops short of the gate contacts, because metal1 along the whole
# column adds in-to-out coupling over every micron of gate edge.
set pmain  {w 4.0 l 0.5 nf 4 guard 0 topc 0 botc 1 viasrc -75}
set pdummy {w 4.0 l 0.5 nf 1 guard 0 topc 1 botc 0}
set nmain  {w 6.1 l 0.35 nf 4 guard 0 topc 1 botc 0 viasrc +75}
set ndummy {w 6.1 l 0.35 nf 1 guard 0 topc 0 botc 1}
set pdummy_dx [expr {2.5 * $ppitch}]
set ndummy_dx [expr {2.5 * $npitch}]

device $pfet xmp   $px                       $py                  $pmain
device $pfet xdp1  [expr {$px - $pdummy_dx}] [expr {$py + 0.36}]  $pdummy
device $pfet xdp2  [expr {$px + $pdummy_dx}] [expr {$py + 0.36}]  $pdummy
device $nfet xmn   $nx                       $ny                  $nmain
device $nfet xdn1  [expr {$nx - $ndummy_dx}] [expr {$ny - 0.31}]  $ndummy
device $nfet xdn2  [expr {$nx + $ndummy_dx}] [expr {$ny - 0.31}]  $ndummy

# diffusion extents of the two rows
set ptop    [expr {$py + 2.18}]
set pbottom [expr {$py - 1.82}]
set ntop    [expr {$ny + 2.895}]
set nbottom [expr {$ny - 3.205}]

# ------------------------------------------------------------------------------
#  Supply rails and taps
# ------------------------------------------------------------------------------

# vss rail with substrate tap
rect metal2       0.0   0.0   $width $lna_rail_w
rect metal1       1.5   0.15  8.5    0.95
rect psubdiff     2.0   0.3   8.0    0.8
rect psubdiffcont 2.2   0.465 7.8    0.635
rect locali       2.1   0.3   7.9    0.8
rect viali        2.2   0.465 7.8    0.635
rect via1         2.0   0.27  8.0    0.83

# vdd rail with n-well tap
rect nwell        1.1   8.98  8.9    $height
rect metal2       0.0   [expr {$height - $lna_rail_w}] $width $height
rect metal1       1.2   16.35 8.8    17.15
rect nsubdiff     1.6   16.5  8.4    17.0
rect nsubdiffcont 1.8   16.665 8.2   16.835
rect locali       1.7   16.5  8.3    17.0
rect viali        1.8   16.665 8.2   16.835
rect via1         1.6   16.47 8.4    17.03

# ------------------------------------------------------------------------------
#  Sources and dummies
# ------------------------------------------------------------------------------

set half_column [expr {$lna_column_w / 2.0}]

# pfet sources widened along the row and up to vdd
foreach dx [list [expr {-2 * $ppitch}] 0.0 [expr {2 * $ppitch}]] {
    set x [expr {$px + $dx}]
    rect metal1 [expr {$x - $half_column}] [expr {$pbottom + 0.1}] \
                [expr {$x + $half_column}] [expr {$ptop - 0.1}]
}
rect metal1 [expr {$px - $half_column}] [expr {$ptop - 0.2}] \
            [expr {$px + $half_column}] 16.4

# pfet dummies with the outer sources
foreach dx [list [expr {-$pdummy_dx}] $pdummy_dx] {
    set x [expr {$px + $dx}]
    rect metal1 [expr {$x - 0.535}] [expr {$ptop - 0.2}] [expr {$x + 0.535}] 16.4
}

# nfet sources widened along the row, the middle one down to vss
foreach dx [list [expr {-2 * $npitch}] 0.0 [expr {2 * $npitch}]] {
    set x [expr {$nx + $dx}]
    rect metal1 [expr {$x - $half_column}] [expr {$nbottom + 0.1}] \
                [expr {$x + $half_column}] [expr {$ntop - 0.4}]
}
rect metal1 [expr {$nx - $half_column}] 0.8 [expr {$nx + $half_column}] [expr {$nbottom + 0.2}]

# nfet dummies with the outer sources
foreach dx [list [expr {-$ndummy_dx}] $ndummy_dx] {
    set x [expr {$nx + $dx}]
    rect metal1 [expr {$x - 0.535}] 0.8 [expr {$x + 0.535}] 2.3
}

# ------------------------------------------------------------------------------
#  Drains to out
# ------------------------------------------------------------------------------

# Out columns keep metal1 only where the generator put contacts on them.
set pfet_covered [expr {$ptop - 0.75 * ($ptop - $pbottom)}]
set nfet_covered [expr {$nbottom + 0.75 * ($ntop - $nbottom)}]
set half_strap   [expr {$lna_drain_strap_w / 2.0}]

# pfet drains join above the row
set strap_y $pstrap
foreach dx [list [expr {-$ppitch}] $ppitch] {
    set x [expr {$px + $dx}]
    rect metal1 [expr {$x - $half_column}] [expr {$pfet_covered + 0.1}] \
                [expr {$x + $half_column}] $strap_y
    via1_array $x $strap_y $lna_drain_via1_cols $lna_drain_via1_rows
}
rect metal2 [expr {$px - $ppitch - 0.4}] [expr {$strap_y - $half_strap}] \
            11.4 [expr {$strap_y + $half_strap}]

# nfet drains join below the row
set strap_y $nstrap
foreach dx [list [expr {-$npitch}] $npitch] {
    set x [expr {$nx + $dx}]
    rect metal1 [expr {$x - $half_column}] $strap_y \
                [expr {$x + $half_column}] [expr {$nfet_covered - 0.1}]
    via1_array $x $strap_y $lna_drain_via1_cols $lna_drain_via1_rows
}
rect metal2 [expr {$nx - $npitch - 0.4}] [expr {$strap_y - $half_strap}] \
            11.4 [expr {$strap_y + $half_strap}]

# out bus on the right edge
rect metal2 [expr {$width - $lna_out_bus_w}] [expr {$nstrap - $half_strap}] \
            $width [expr {$pstrap + $half_strap}]

# ------------------------------------------------------------------------------
#  Gates to in
# ------------------------------------------------------------------------------

# single metal1 strip between the rows
rect metal1 0.1  8.455 7.8  9.275
rect via1   0.27 8.735 0.53 8.995

# stack up to metal4 for the capacitor top plate
rect via1   7.32 8.735 7.58 8.995
rect metal2 7.1  8.515 7.8  9.215
rect via2   7.31 8.725 7.59 9.005
rect metal3 7.1  8.515 7.8  9.215
rect via3   7.29 8.705 7.61 9.025
rect metal4 7.1  8.515 7.8  9.215
rect metal4 7.8  8.7   10.205 9.03

# ------------------------------------------------------------------------------
#  Feedback capacitor
# ------------------------------------------------------------------------------

# The kit generator stops at 2 x 2 um, so the 1 x 1 um MIM is drawn here.
# The plate keeps the minimum 0.14 um around the mimcap (capm.3) and sits
# 1.86 um from the in stack, because metal4 over the bare plate and the plate
# edge facing the stack both extract as in-to-out coupling.
rect metal3 9.66  8.225 11.1   9.505
rect mimcap 9.8   8.365 10.8   9.365
rect mimcc  9.88  8.705 10.2   9.025

# bottom plate to the out bus
rect metal3 11.0  8.515 $width 9.215
rect via2   11.66 8.725 11.94  9.005

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

pad in   1  0.0  8.465 0.8    9.265
pad out  2  11.4 8.465 $width 9.265
pad vdd  3  4.6  16.5  5.4    $height
pad vss  4  4.6  0.0   5.4    0.8

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
