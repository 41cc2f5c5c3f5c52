# ------------------------------------------------------------------------------
#  loirx_pctl.tcl    Pixel frame gating by row select
# ------------------------------------------------------------------------------

set cell loirx_pctl

# Remove the previous run's top cell first, since load would read it back.
file delete -force $cell.mag
load $cell -silent
cellname delete "(UNNAMED)"
drc off
snap internal

source [file join [file dirname [info script]] shapes.tcl]

# Gate contact left of the gate at height y, clear of the drain on the right
proc gate_pad {x y} {
    set cx [expr {$x - 0.32}]
    rect poly      [expr {$cx - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.075}] [expr {$y + 0.165}]
    rect polycont  [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
    rect locali    [expr {$cx - 0.165}] [expr {$y - 0.085}] [expr {$cx + 0.165}] [expr {$y + 0.085}]
    rect viali     [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
    rect metal1    [expr {$cx - 0.16}]  [expr {$y - 0.16}]  [expr {$cx + 0.16}]  [expr {$y + 0.16}]
}

# Metal1 strip over a source or drain finger, side -1 left of the gate or 1 right
proc strip {x side y1 y2} {
    set cx [expr {$x + $side * 0.22}]
    rect metal1 [expr {$cx - 0.115}] [expr {min($y1, $y2)}] [expr {$cx + 0.115}] [expr {max($y1, $y2)}]
}

# Horizontal metal1 or metal2 run of 0.3 um at height y
proc run {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

# One column for each gate, a pfet over an nfet. The channel between the rows
# carries the gate contacts and the four input tracks, and the output tracks
# run over the rows.
set pitch    1.0
set first_x  0.8
set vss_y    0.3      ;# ground rail centre
set n_top    2.7      ;# nfet diffusion top edge
set p_bottom 5.65     ;# pfet diffusion bottom edge
set vdd_y    8.2      ;# supply rail centre
set height   8.6
set width    12.6

set track_1  [expr {$n_top + 0.35}]
set track_2  [expr {$n_top + 1.10}]
set track_3  [expr {$n_top + 1.85}]
set track_4  [expr {$n_top + 2.60}]

set out_n1   [expr {$n_top - 1.85}]
set out_n2   [expr {$n_top - 1.10}]
set out_n3   [expr {$n_top - 0.35}]
set out_p1   [expr {$p_bottom + 0.35}]
set out_p2   [expr {$p_bottom + 1.10}]
set out_p3   [expr {$p_bottom + 1.85}]

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# Source side of each finger to its rail: -1 left, 1 right, 0 none
#   column       pfet w  nfet w  pfet source  nfet source
set columns {
    sleep        2.0     1.0     -1           -1
    selb         0.84    0.42    -1           -1
    sel          0.84    0.42    -1           -1
    shunt_inv    0.84    0.42    -1           -1
    shunt_a      0.84    0.84    -1            0
    shunt_b      0.84    0.84     1            1
    series_b     0.84    0.84    -1           -1
    series_a     0.84    0.84     1            0
    series_inv   0.84    0.42    -1           -1
    reset_inv    0.84    0.42    -1           -1
    reset_a      0.84    0.84    -1            0
    reset_b      0.84    0.84     1            1
}

set common {l 0.15 guard 0 full_metal 1 topc 0 botc 0}
set index  0
foreach {name p_w n_w p_source n_source} $columns {
    set x [expr {$first_x + $index * $pitch}]
    set col($name) $x
    device pfet_01v8 ${name}_p $x [expr {$p_bottom + $p_w / 2.0}] [dict merge $common [list w $p_w]]
    device nfet_01v8 ${name}_n $x [expr {$n_top - $n_w / 2.0}]    [dict merge $common [list w $n_w]]

    # gates joined across the channel
    rect poly [expr {$x - 0.075}] $n_top [expr {$x + 0.075}] $p_bottom

    strip $x $p_source [expr {$p_bottom + $p_w / 2.0}] $vdd_y
    if {$n_source != 0} {
        strip $x $n_source [expr {$n_top - $n_w / 2.0}] $vss_y
    }
    incr index
}

# ------------------------------------------------------------------------------
#  Wells and taps
# ------------------------------------------------------------------------------

rect nwell 0.1 [expr {$p_bottom - 0.4}] [expr {$width - 0.1}] $height

rect nsubdiff     0.3 [expr {$vdd_y - 0.22}]  [expr {$width - 0.3}] [expr {$vdd_y + 0.22}]
rect nsubdiffcont 0.5 [expr {$vdd_y - 0.085}] [expr {$width - 0.5}] [expr {$vdd_y + 0.085}]
rect locali       0.4 [expr {$vdd_y - 0.17}]  [expr {$width - 0.4}] [expr {$vdd_y + 0.17}]
rect viali        0.6 [expr {$vdd_y - 0.085}] [expr {$width - 0.6}] [expr {$vdd_y + 0.085}]
rect metal1       0.0 [expr {$vdd_y - 0.2}]   $width                [expr {$vdd_y + 0.2}]

rect psubdiff     0.3 [expr {$vss_y - 0.22}]  [expr {$width - 0.3}] [expr {$vss_y + 0.22}]
rect psubdiffcont 0.5 [expr {$vss_y - 0.085}] [expr {$width - 0.5}] [expr {$vss_y + 0.085}]
rect locali       0.4 [expr {$vss_y - 0.17}]  [expr {$width - 0.4}] [expr {$vss_y + 0.17}]
rect viali        0.6 [expr {$vss_y - 0.085}] [expr {$width - 0.6}] [expr {$vss_y + 0.085}]
rect metal1       0.0 [expr {$vss_y - 0.2}]   $width                [expr {$vss_y + 0.2}]

# ------------------------------------------------------------------------------
#  Inverters
# ------------------------------------------------------------------------------

# Drains joined straight across the channel, and stretched to an output track
foreach {name low high} [list \
        sleep      [expr {$n_top - 1.0}]   [expr {$p_bottom + 2.0}] \
        selb       [expr {$out_n1 - 0.16}] [expr {$p_bottom + 0.84}] \
        sel        [expr {$out_n2 - 0.16}] [expr {$p_bottom + 0.84}] \
        shunt_inv  [expr {$n_top - 0.42}]  [expr {$p_bottom + 0.84}] \
        series_inv [expr {$n_top - 0.42}]  [expr {$out_p2 + 0.16}] \
        reset_inv  [expr {$n_top - 0.42}]  [expr {$p_bottom + 0.84}]] {
    strip $col($name) 1 $low $high
}

# Inverter outputs to the gates on their right
foreach {from to y} [list selb sel $track_2 shunt_inv shunt_a $track_2 reset_inv reset_a $track_2] {
    gate_pad $col($to) $y
    run metal1 [expr {$col($from) + 0.22}] [expr {$col($to) - 0.32}] $y
}

# ------------------------------------------------------------------------------
#  Shunt and reset gates
# ------------------------------------------------------------------------------

# The pfet drains meet between the two columns, and the output crosses below
# the a gate's contact to reach the nfet drain on its left.
foreach {a b} {shunt_a shunt_b reset_a reset_b} {
    set xa $col($a)
    set xb $col($b)
    run metal1 [expr {$xa + 0.22}] [expr {$xb - 0.22}] [expr {$p_bottom + 0.42}]
    run metal1 [expr {$xa + 0.22}] [expr {$xb - 0.22}] [expr {$n_top - 0.42}]
    strip $xa 1 [expr {$track_1 - 0.15}] $p_bottom
    run metal1 [expr {$xa - 0.335}] [expr {$xa + 0.335}] $track_1
    strip $xa -1 [expr {$n_top - 0.84}] [expr {$track_1 + 0.15}]
}
strip $col(shunt_a) 1 [expr {$p_bottom + 0.84}] [expr {$out_p3 + 0.16}]

# ------------------------------------------------------------------------------
#  Series gate
# ------------------------------------------------------------------------------

# The b column comes first here, so the output crosses above the a gate's
# contact, which sits on track 1.
set xa $col(series_a)
set xb $col(series_b)
run metal1 [expr {$xb + 0.22}] [expr {$xa - 0.22}] [expr {$p_bottom + 0.42}]
run metal1 [expr {$xb + 0.22}] [expr {$xa - 0.22}] [expr {$n_top - 0.42}]
strip $xa -1 [expr {$track_2 - 0.15}] $p_bottom
strip $xa 1  [expr {$n_top - 0.84}] [expr {$track_2 + 0.15}]

# seriesb on to the last inverter
gate_pad $col(series_inv) $track_2
run metal1 [expr {$xa - 0.335}] [expr {$col(series_inv) - 0.32}] $track_2

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

foreach {net columns_on y} [list \
        row_sel   {sleep selb shunt_b series_b reset_b} $track_4 \
        shunt_on  {shunt_inv}                           $track_3 \
        reset_on  {reset_inv}                           $track_2 \
        series_on {series_a}                            $track_1] {
    set end 0.0
    foreach name $columns_on {
        set x [expr {$col($name) - 0.32}]
        gate_pad $col($name) $y
        via1 $x $y
        set end [expr {max($end, $x)}]
    }
    run metal2 0.0 $end $y
    set input_y($net) $y
}

# ------------------------------------------------------------------------------
#  Outputs
# ------------------------------------------------------------------------------

# Each on the drain strip right of its column's gate
foreach {net name y} [list \
        shunt  shunt_a    $out_p3 \
        series series_inv $out_p2 \
        reset  reset_a    $out_p1 \
        sleep  sleep      $out_n3 \
        sel    sel        $out_n2 \
        selb   selb       $out_n1] {
    set x [expr {$col($name) + 0.22}]
    via1 $x $y
    run metal2 $x $width $y
    set output_y($net) $y
}

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

foreach net {row_sel shunt_on series_on reset_on} {
    pad $net 0.3 $input_y($net)
}
foreach net {shunt series reset sleep sel selb} {
    pad $net [expr {$width - 0.3}] $output_y($net)
}

via1 0.3 $vdd_y
via1 0.3 $vss_y
pad vdd 0.3 $vdd_y
pad vss 0.3 $vss_y

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
