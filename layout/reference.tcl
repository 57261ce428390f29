set out build/layout
set schematic build/netlist/reference.spice
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]
read_sizes $schematic

set top reference
cellname rename (UNNAMED) $top
set pitch 0.42
set full {nbias}
set x0 3.0
set split(M3) 2
set split(M4) 2

# ROWS
# Rows are listed left to right as {name left gate right ?space?}, as in the pixel.

# M1 sits in the middle of the four units with a dummy at each end (M6L, M9R), because the ratio
# of four sets the current and M1 must see the units' neighbours and gradients. The cascodes M2
# and M5 are alike and side by side, so that the units' drains sit at the voltage of M1's drain.
# The start-up's sinks, inverters and kick device keep to the right end, and the standby
# switches follow them.
set row1 {
    {M6L vss vss vss}
    {M6 drain nbias source}
    {M7 drain nbias source}
    {M1 nbias nbias vss}
    {M8 drain nbias source}
    {M9 drain nbias source}
    {M9R vss vss vss}
    {M2 casc casc nbias 1.0}
    {M5 pbias casc drain}
    {M10 vss nbias out 1.0}
    {M11 out casc ibias}
    {M21 sense nbias vss 3.0}
    {M22 vss nbias sense}
    {M23 vss sense kickb}
    {M25 vss kickb kick}
    {M28 nbias bias_en kick_source}
    {M27 kick_source kick pbias}
    {M31 nbias bias_enb vss}
    {M30 vss bias_en bias_enb}
}
# M3 and M4 in two fingers each, interdigitated as M3A M4A M4B M3B between vdd dummies (M3L,
# M3R), so that a gradient along the row shifts both alike
set row2 {
    {M3L vdd vdd vdd}
    {M3A casc pbias vdd}
    {M4A vdd pbias pbias}
    {M4B pbias pbias vdd}
    {M3B vdd pbias casc}
    {M3R vdd vdd vdd}
    {M24 kickb sense vdd 3.0}
    {M26 vdd kickb kick}
    {M20 sense kickb vdd}
    {M32 pbias bias_en vdd}
    {M33 vdd bias_en sense}
    {M29 bias_enb bias_en vdd}
}
# start-up pull-up chain, on its own row apart from the core
set row3 {
    {M12 vdd casc pull1}
    {M13 pull1 casc pull2}
    {M14 pull2 casc pull3}
    {M15 pull3 casc pull4}
    {M16 pull4 casc pull5}
    {M17 pull5 casc pull6}
    {M18 pull6 casc pull7}
    {M19 pull7 casc sense}
}

# Tracks bottom up. nbias, pbias and the first vdd rail are at the pixel array's heights, so
# that they abut in the line.
set slots1 {{source out kick} nbias {drain ibias} casc pbias sense kickb {kick_source bias_enb} bias_en}
set slots2 {casc sense kickb pbias kick bias_en bias_enb}
set slots3 {{pull1 pull2 pull3 pull4 pull5 pull6 pull7 sense} casc}
set zone {vdd sense casc pbias kickb kick bias_en bias_enb ibias}

# TIERS, BOTTOM UP
set tiers 1
set rail(1) 0
set y [channel_over $rail(1) $slots1]
row sg13_lv_nmos $x0 $y 0.45 $row1
connect 1 vss [expr {$rail(1) + 0.25}] $row1

set tiers 2
set rail(2) [expr {max([row_top $row1] + 0.35, 9.38)}]
set y [channel_over $rail(2) $slots2]
row sg13_lv_pmos [expr {$x0 - 0.31}] $y -0.17 $row2
connect 2 vdd [expr {$rail(2) + 0.25}] $row2

set tiers 3
set rail(3) [expr {[row_top $row2] + 0.35}]
set y [channel_over $rail(3) $slots3]
row sg13_lv_pmos [expr {$x0 - 0.31}] $y -0.17 $row3
connect 3 vdd [expr {$rail(3) + 0.25}] $row3
set row3_top [row_top $row3]

# RESISTOR
# The unit strips lie side by side between two dummy strips on vss, so that every unit has a
# neighbour on both sides. They are joined in series on Metal2 at alternate ends. The dummies
# reach the guard ring on Metal1, and the last unit reaches vss through its dummy.
set units [llength [lsearch -all [dict keys $size] R*]]
set count [expr {$units + 2}]
strips RS $count [size_of R1 w] [size_of R1 l] 0 [expr {$row3_top + 1.0}] p 1
set ring_low [expr {$term(RS.bottom) + $term(RS.ring)}]
set ring_high [expr {$term(RS.top) - $term(RS.ring)}]

# series joins and dummies
for {set i 1} {$i < $count - 1} {incr i} {
    set side [expr {$i % 2 ? "right" : "left"}]
    lassign $term(RS.$i.$side) x ya
    set yb [lindex $term(RS.[expr {$i + 1}].$side) 1]
    paint_rect metal2 [expr {$x - 0.14}] $ya [expr {$x + 0.14}] $yb
}
foreach side {left right} {
    lassign $term(RS.0.$side) x y
    paint_rect metal1 [expr {$x - 0.14}] $ring_low [expr {$x + 0.14}] $y
    lassign $term(RS.[expr {$count - 1}].$side) x y
    paint_rect metal1 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ring_high
}

# source and ring spines at the left
lassign $term(RS.1.left) x y
set spine(source) $x
stack $x $y metal2 metal4
set spine_ends(source) $y
set spine(vss) [expr {$x + 0.96}]
via_at metal1 $spine(vss) $ring_low 0.2
stack $spine(vss) $ring_low metal1 metal4
stack $spine(vss) [expr {$rail(1) + 0.25}] metal1 metal4
set spine_ends(vss) [list [expr {$rail(1) + 0.25}] $ring_low]
if {$spine(vss) + 0.36 > $x0} {error "vss spine at $spine(vss) runs into the rows at $x0"}

# ZONE SPINES
set right 0
foreach device [concat $row1 $row2 $row3] {set right [expr {max($right, $term([lindex $device 0].right))}]}
set zone_x [expr {$right + 0.8}]
foreach n $zone {set spine($n) [expr {$zone_x + [lsearch $zone $n] * 0.48}]}
set width [expr {$spine(ibias) + 0.8}]
set height $term(RS.top)

# RAILS AND WELL
foreach i {1 2 3} kind {vss vdd vdd} {rail $kind $rail($i)}
paint_rect nwell 0 [expr {$rail(2) - 0.35}] $width $row3_top
foreach i {2 3} {
    stack $spine(vdd) [expr {$rail($i) + 0.25}] metal1 metal4
    lappend spine_ends(vdd) [expr {$rail($i) + 0.25}]
}

# CAPACITOR
# The top plate reaches the vdd spine on TopMetal1, and the bottom plate the sense spine on a
# Metal5 strap clear of the MIM edge.
cap C1 [expr {$zone_x - 1.2}] $height
lassign $term(C1.box) cap_x0 cap_y0 cap_x1 cap_y1
if {$cap_x0 < $term(RS.right) + 1.0} {error "C1 overlaps the strips"}
set vdd_y [expr {$cap_y0 + 2.5}]
top_plate vdd $vdd_y $vdd_y
paint_rect metal6 [expr {$cap_x1 - 2.0}] [expr {$vdd_y - 0.85}] [expr {$spine(vdd) + 0.85}] [expr {$vdd_y + 0.85}]
set sense_y [expr {$cap_y1 - 2.5}]
paint_rect metal5 [expr {$cap_x1 - 0.1}] [expr {$sense_y - 0.3}] [expr {$spine(sense) + 0.3}] [expr {$sense_y + 0.3}]
via_at metal4 $spine(sense) $sense_y 0.2
via_at via4 $spine(sense) $sense_y
lappend spine_ends(sense) $sense_y

# pbias to the right edge from its second tier only, ibias and bias_en to the bottom edge
lappend reach(2.pbias) [expr {$width - 0.15}]
lappend spine_ends(ibias) 0.2
lappend spine_ends(bias_en) 0.2

draw_tracks
draw_spines

# PORTS
set edge [expr {$width - 0.3}]
pin vdd metal1 $edge [expr {$rail(2) + 0.25}]
pin vss metal1 $edge [expr {$rail(1) + 0.25}]
pin nbias metal3 $edge $track(1.nbias)
pin pbias metal3 $edge $track(2.pbias)
pin ibias metal4 $spine(ibias) 0.2
pin bias_en metal4 $spine(bias_en) 0.2
set i 0
foreach n {vdd vss nbias pbias ibias bias_en} {
    findlabel $n
    port index [incr i]
}

# OUTPUT
write_cells $out {reference}
puts "reference: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
