# ------------------------------------------------------------------------------
#  lef.tcl    Integration view of the core or the column
# ------------------------------------------------------------------------------

# Run from build/layout with LEF_CELL naming the cell and LEF_FILE the output.
# The cell is read, never saved.
set cell     $env(LEF_CELL)
set lef_file $env(LEF_FILE)

load $cell -silent
units internal
snap internal

# The port commands need a box.
box 0 0 0 0

# Supply pins reach this far into the block from its nearest edge
set pin_depth 2.0

# Metal spacing (um) kept clear around an opening over a pin
array set spacing {met1 0.14 met2 0.14 met3 0.3 met4 0.3 met5 1.6}

# Magic types that hold each metal
array set paint_types {
    met1 {metal1 via1}
    met2 {metal2 via1 via2}
    met3 {metal3 via2 via3}
    met4 {metal4 via3 via4 mimcapcontact}
    met5 {metal5 via4}
}
set metals {met1 met2 met3 met4 met5}

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

proc to_internal {um} {
    return [expr {round($um * 200.0)}]
}

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

proc port_kind {name} {
    switch -regexp -- $name {
        {^(vdd|vddhv)$}                          {return {inout power}}
        {^(vss|pcom)$}                           {return {inout ground}}
        {^inner[0-7]?$}                          {return {inout analog}}
        {^out$}                                  {return {output analog}}
        {^(shunt_on|series_on|reset_on|row_sel[0-7])$} {return {input signal}}
    }
    fail "no direction or use known for port $name"
}

# Label rectangles from the cell's own file, in internal units
set handle [open $cell.mag]
set mag_text [read $handle]
close $handle

# A file without magscale is in lambda, two internal units.
set scale 2
if {[regexp -line {^magscale (\d+) (\d+)$} $mag_text - numerator denominator]} {
    set scale [expr {2 * $numerator / $denominator}]
}
foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline \
        {rlabel (metal[1-5]) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\w+)} $mag_text] {
    set label($name) [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                  [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
}

set ports {}
for {set index [port first]} {$index <= [port last]} {incr index} {
    if {[catch {port $index name} name]} {
        continue
    }
    lassign [port_kind $name] class use
    port $name class $class
    port $name use $use
    if {![info exists label($name)]} {
        fail "port $name has no metal label in $cell.mag"
    }
    lappend ports $name
}

select top cell
lassign [box values] block_x1 block_y1 block_x2 block_y2

# ------------------------------------------------------------------------------
#  Supply pins
# ------------------------------------------------------------------------------

# A supply pin is the rail's metal under its label, cut back to a band at the
# nearest block edge, so that the rail beyond lies under obstruction.
set depth [to_internal $pin_depth]
foreach name $ports {
    if {[lindex [port_kind $name] 1] ni {power ground}} {
        continue
    }
    lassign $label($name) layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    box $cx $cy $cx $cy
    select clear
    select chunk $layer
    lassign [select bbox] x1 y1 x2 y2

    set edges [list \
        left   [expr {$cx - $block_x1}] right [expr {$block_x2 - $cx}] \
        bottom [expr {$cy - $block_y1}] top   [expr {$block_y2 - $cy}]]
    set nearest [lindex [lsort -stride 2 -index 1 -integer $edges] 0]
    switch $nearest {
        left   {set x2 [expr {min($x2, $block_x1 + $depth)}]}
        right  {set x1 [expr {max($x1, $block_x2 - $depth)}]}
        bottom {set y2 [expr {min($y2, $block_y1 + $depth)}]}
        top    {set y1 [expr {max($y1, $block_y2 - $depth)}]}
    }

    lassign $label($name) - lx1 ly1 lx2 ly2
    box $lx1 $ly1 $lx2 $ly2
    select clear
    select area label
    setlabel box $x1 $y1 $x2 $y2
    set label($name) [list $layer $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
#  Openings
# ------------------------------------------------------------------------------

proc grow {rect distance} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
                 [expr {$x2 + $distance}] [expr {$y2 + $distance}]]
}

proc empty {rect types} {
    box {*}$rect
    select clear
    select area [join $types ,]
    return [expr {[llength [lindex [what -list] 0]] == 0}]
}

# A pin's opening on its own layer is the pin, run on to the block edge where
# it lies within a micron of it. On the layers above and below, the opening
# is the pin grown by that layer's spacing.
proc opening {rect {distance 0}} {
    global block_x1 block_y1 block_x2 block_y2
    lassign $rect x1 y1 x2 y2
    lassign [grow $rect $distance] ox1 oy1 ox2 oy2
    set reach [to_internal 1.0]
    if {$x1 - $block_x1 < $reach} {set ox1 $block_x1}
    if {$block_x2 - $x2 < $reach} {set ox2 $block_x2}
    if {$y1 - $block_y1 < $reach} {set oy1 $block_y1}
    if {$block_y2 - $y2 < $reach} {set oy2 $block_y2}
    return [list $ox1 $oy1 $ox2 $oy2]
}

# The layers above and below are opened over a pin only where the cell has
# no metal of its own there.
foreach metal $metals {
    set openings($metal) {}
}
foreach name $ports {
    lassign $label($name) layer x1 y1 x2 y2
    set rect [list $x1 $y1 $x2 $y2]
    set metal [string map {metal met} $layer]
    lappend openings($metal) [opening $rect]

    set level [lsearch $metals $metal]
    foreach neighbour [list [expr {$level - 1}] [expr {$level + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $metals]} {
            continue
        }
        set other  [lindex $metals $neighbour]
        set window [opening $rect [to_internal $spacing($other)]]
        if {[empty $window $paint_types($other)]} {
            lappend openings($other) $window
        }
    }
}

# ------------------------------------------------------------------------------
#  LEF
# ------------------------------------------------------------------------------

set magic_file $lef_file.magic
lef write $magic_file -hide -pinonly

proc subtract {rects hole} {
    lassign $hole hx1 hy1 hx2 hy2
    set pieces {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$hx1 >= $x2 || $hx2 <= $x1 || $hy1 >= $y2 || $hy2 <= $y1} {
            lappend pieces $rect
            continue
        }
        if {$hy1 > $y1} {lappend pieces [list $x1 $y1 $x2 $hy1]}
        if {$hy2 < $y2} {lappend pieces [list $x1 $hy2 $x2 $y2]}
        set my1 [expr {max($y1, $hy1)}]
        set my2 [expr {min($y2, $hy2)}]
        if {$hx1 > $x1} {lappend pieces [list $x1 $my1 $hx1 $my2]}
        if {$hx2 < $x2} {lappend pieces [list $hx2 $my1 $x2 $my2]}
    }
    return $pieces
}

proc um {value} {
    return [format %.3f [expr {$value / 200.0}]]
}

# Magic's obstructions cover only the extent of each layer's own shapes, so
# metal1 to metal5 are replaced by the whole block less the openings. The
# other layers are kept.
set handle [open $magic_file]
set lines [split [read $handle] \n]
close $handle
file delete $magic_file

set obs_start [lsearch -exact $lines "  OBS"]
if {$obs_start < 0} {
    fail "Magic wrote no obstructions for $cell"
}
set obs_end [lsearch -exact -start $obs_start $lines "  END"]
set kept {}
set keep 0
foreach line [lrange $lines [expr {$obs_start + 1}] [expr {$obs_end - 1}]] {
    if {[regexp {^\s*LAYER (\S+) ;} $line - layer]} {
        set keep [expr {$layer ni $metals}]
    }
    if {$keep} {
        lappend kept $line
    }
}

set obstruction {}
foreach metal $metals {
    set rects [list [list $block_x1 $block_y1 $block_x2 $block_y2]]
    foreach hole $openings($metal) {
        set rects [subtract $rects $hole]
    }
    lappend obstruction "      LAYER $metal ;"
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend obstruction "        RECT [um $x1] [um $y1] [um $x2] [um $y2] ;"
    }
}

set handle [open $lef_file w]
puts $handle "# $cell.lef, written by layout/lef.tcl from build/layout/$cell.mag"
puts $handle [join [lrange $lines 0 $obs_start] \n]
puts $handle [join [concat $kept $obstruction] \n]
puts -nonewline $handle [join [lrange $lines $obs_end end] \n]
close $handle

quit -noprompt
