set out build/layout
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]

# FINISHED CELLS
# Read as GDS and kept read-only, so that they are written out as they were read: Magic would
# otherwise write the rppd strips again without their EXTBlock layer.
gds readonly true
foreach cell {pixel_array reference timer} {gds read [file join $out $cell.gds]}

# a port's label in a cell, as the centre of its box
proc port_at {cell name} {
    load $cell
    box -999um -999um -999um -999um
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# a cell's far corner, since every cell is drawn from the origin
proc cell_size {cell} {
    load $cell
    select top cell
    return [lrange [box values] 2 3]
}

# PLACEMENT
# The timer, a channel for the supplies and nbias, the reference and the array, left to right,
# with their lower edges on one line. The reference abuts the array, whose vss and vdd rails
# and nbias and pbias tracks it meets at the same heights.
set channel 3.0
lassign [cell_size timer] timer_width timer_height
lassign [cell_size reference] reference_width
lassign [cell_size pixel_array] array_width array_height
set x(timer) 0
set x(reference) [expr {$timer_width + $channel}]
set x(pixel_array) [expr {$x(reference) + $reference_width}]
set width [expr {$x(pixel_array) + $array_width}]
set height [expr {max($timer_height, $array_height)}]

foreach cell {timer reference pixel_array} {
    foreach n {vdd vss nbias} {set at($cell.$n) [port_at $cell $n]}
}
foreach n {tstart tmo} {set at(timer.$n) [port_at timer $n]}
foreach n {ibias bias_en} {set at(reference.$n) [port_at reference $n]}
set at(pixel_array.vref) [port_at pixel_array vref]
foreach n {pd rst req} {
    for {set i 0} {$i < 8} {incr i} {set at(pixel_array.$n$i) [port_at pixel_array $n$i]}
}

set top line
cellname create $top
load $top
foreach cell {timer reference pixel_array} name {Xtimer Xreference Xarray} {
    box [um $x($cell)] 0 [um $x($cell)] 0
    getcell $cell child 0 0
    identify $name
}

# CHANNEL
# vss joins the two lower rails on Metal1. vdd climbs from the reference's rail to the timer's
# upper rail on Metal2, and nbias from the reference's track to the timer's on Metal3.
set left $timer_width
set right $x(reference)
lassign $at(timer.vss) - vss_y
paint_rect metal1 $left [expr {$vss_y - 0.25}] $right [expr {$vss_y + 0.25}]

set vdd_x [expr {$left + 1.0}]
lassign $at(reference.vdd) - vdd_low
lassign $at(timer.vdd) - vdd_high
foreach {from to y} [list [expr {$vdd_x - 0.3}] $right $vdd_low $left [expr {$vdd_x + 0.3}] $vdd_high] {
    paint_rect metal1 $from [expr {$y - 0.25}] $to [expr {$y + 0.25}]
    via_at via1 $vdd_x $y
}
paint_rect metal2 [expr {$vdd_x - 0.2}] [expr {$vdd_low - 0.25}] [expr {$vdd_x + 0.2}] [expr {$vdd_high + 0.25}]

set nbias_x [expr {$right - 1.0}]
lassign $at(reference.nbias) - nbias_low
lassign $at(timer.nbias) - nbias_high
paint_rect metal3 $nbias_x [expr {$nbias_low - 0.1}] $right [expr {$nbias_low + 0.1}]
paint_rect metal3 [expr {$left - 0.5}] [expr {$nbias_high - 0.1}] $nbias_x [expr {$nbias_high + 0.1}]
paint_rect metal3 [expr {$nbias_x - 0.1}] [expr {$nbias_low - 0.1}] [expr {$nbias_x + 0.1}] [expr {$nbias_high + 0.1}]

# PORTS
# Supplies at the left edge on the timer's rails, vref at the right edge on the array's
# track, and every signal at the lower edge on its cell's own pin.
pin vdd metal1 0.3 $vdd_high
pin vss metal1 0.3 $vss_y
lassign $at(pixel_array.vref) - vref_y
pin vref metal3 [expr {$width - 0.3}] $vref_y
set ports {vdd vss vref}
proc lower_pin {name x y} {
    pin $name metal4 $x $y
    paint_rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
}
foreach n {pd rst req} {
    for {set i 0} {$i < 8} {incr i} {
        lassign $at(pixel_array.$n$i) px py
        lower_pin $n$i [expr {$x(pixel_array) + $px}] $py
        lappend ports $n$i
    }
}
foreach {cell n} {timer tstart timer tmo reference ibias reference bias_en} {
    lassign $at($cell.$n) px py
    lower_pin $n [expr {$x($cell) + $px}] $py
    lappend ports $n
}
set i 0
foreach n $ports {
    findlabel $n
    port index [incr i]
}

# OUTPUT
# The macro's GDS and its LEF abstract, in which every shape but the pins is an obstruction.
# The abstract takes the drawn outline: Magic reads a p-well 0.06 um below the lower rails from
# the cells' GDS, which is not drawn and would move the edge off the pins.
box 0 0 [um $width] [um $height]
units internal
property FIXED_BBOX [box values]
units microns
gds write [file join $out line.gds]
lef write [file join $out line.lef] -hide
puts "line: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
