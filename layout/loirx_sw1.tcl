# ------------------------------------------------------------------------------
#  loirx_sw1.tcl   PMUT series and shunt switch
# ------------------------------------------------------------------------------

set cell loirx_sw1

# Remove the previous run's top cell first, since load would read it back.
file delete -force $cell.mag
load $cell -silent
cellname delete "(UNNAMED)"
drc off
snap internal

source [file join [file dirname [info script]] shapes.tcl]

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

set shunt_x     5.70      ;# shunt origin
set shunt_y     3.50
set series_x   13.80      ;# series origin
set series_y    4.00
set width      16.70
set rail_y      1.19      ;# both guard rings' lower edge

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# Gate contacts on the lower side only, so drain fingers can leave upwards
device nfet_g5v0d10v5 shunt  $shunt_x  $shunt_y  {w 3 l 4 nf 2 topc 0 botc 1}
device nfet_g5v0d10v5 series $series_x $series_y {w 4 l 0.5 nf 4 topc 0 botc 1}

# ------------------------------------------------------------------------------
#  Gates
# ------------------------------------------------------------------------------

set gate_y [expr {$series_y - 2.12}]

rect metal1 [expr {$shunt_x - 4.125}] [expr {$gate_y - 0.115}] \
            [expr {$shunt_x + 4.125}] [expr {$gate_y + 0.115}]
via1 $shunt_x [expr {$gate_y - 0.04}]
rect metal2 [expr {$shunt_x - 0.15}] 0 [expr {$shunt_x + 0.15}] $gate_y

rect metal1 [expr {$series_x - 1.415}] [expr {$gate_y - 0.115}] \
            [expr {$series_x + 1.415}] [expr {$gate_y + 0.115}]
via1 $series_x [expr {$gate_y - 0.04}]
rect metal2 [expr {$series_x - 0.15}] 0 [expr {$series_x + 0.15}] $gate_y

# ------------------------------------------------------------------------------
#  Ground
# ------------------------------------------------------------------------------

# Rail along both rings' lower edges
set ground_x [expr {($shunt_x + 5.105 + $series_x - 2.395) / 2.0}]
rect metal1 [expr {$shunt_x - 5.1}] [expr {$rail_y - 0.13}] \
            [expr {$series_x + 2.39}] [expr {$rail_y + 0.13}]
foreach x [list [expr {$shunt_x - 4.2}] [expr {$shunt_x + 4.2}] \
                [expr {$series_x - 1.6}] [expr {$series_x + 1.6}]] {
    mcon $x $rail_y
}
via1 $ground_x $rail_y
rect metal2 [expr {$ground_x - 0.15}] 0 [expr {$ground_x + 0.15}] $rail_y

# ------------------------------------------------------------------------------
#  PMUT common
# ------------------------------------------------------------------------------

# The shunt's sources are not tied to the ring. They leave on metal2 to a pin
# of their own beside the ground pin, so that a column can return them to
# the PMUTs' common electrode and a single channel to vss.
set common_y [expr {$shunt_y + 1.0}]
set common_x [expr {$shunt_x + 4.29}]
foreach side {-1 1} {
    via1 [expr {$shunt_x + $side * 4.29}] $common_y
}
rect metal2 [expr {$shunt_x - 4.44}] [expr {$common_y - 0.15}] \
            [expr {$shunt_x + 4.44}] [expr {$common_y + 0.15}]
rect metal2 [expr {$common_x - 0.15}] 0 [expr {$common_x + 0.15}] $common_y

# ------------------------------------------------------------------------------
#  PMUT node
# ------------------------------------------------------------------------------

set pmut_y [expr {$series_y + 3.4}]

rect metal1 0.29 [expr {$pmut_y - 0.2}] [expr {$series_x + 1.695}] [expr {$pmut_y + 0.2}]
rect metal1 [expr {$shunt_x - 0.115}] [expr {$shunt_y + 1.5}] \
            [expr {$shunt_x + 0.115}] $pmut_y
foreach offset {-1.58 0 1.58} {
    set x [expr {$series_x + $offset}]
    rect metal1 [expr {$x - 0.115}] [expr {$series_y + 2.0}] [expr {$x + 0.115}] $pmut_y
}
via1 0.45 $pmut_y

# ------------------------------------------------------------------------------
#  LNA input
# ------------------------------------------------------------------------------

# Only the two inner fingers carry the LNA input, to keep its junction small.
set input_y [expr {$series_y + 1.66}]

foreach offset {-0.79 0.79} {
    via1 [expr {$series_x + $offset}] $input_y
}
rect metal2 [expr {$series_x - 0.95}] [expr {$input_y - 0.16}] \
            $width [expr {$input_y + 0.16}]

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

pad pmut   0.30                    $pmut_y
pad lna_in [expr {$width - 0.3}]   $input_y
pad ser_g  $series_x               0.30
pad shu_g  $shunt_x                0.30
pad vss    $ground_x               0.30
pad pcom   $common_x               0.30

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
