set out build/layout
set schematic build/netlist/pixel.spice
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]
read_sizes $schematic

# UNIT PIXEL
set top pixel
cellname rename (UNNAMED) $top
set x0 0.6
set width 39.2
set pitch 0.42
set full {vref nbias pbias}

# Rows are listed left to right as {name left gate right}; left and right are the nets of the
# generated device's two diffusions, so a drain can face its neighbour; space is extra room
# before the device. The pair is split for common centroid (M1A and M1B), each half on one finger.

# comparator input: tail, ABBA pair with the outputs in the middle, one-shot sense and delay reset
set row1a {
    {MT tail nbias vss}
    {M1A mirror pd tail}
    {M2A tail vref out}
    {M2B out vref tail}
    {M1B tail pd mirror}
}
set row1b {
    {MK4N done late vss}
    {MK2 late nbias sense}
    {MK3 sense pulse vss}
    {MD5 vss fired delay}
    {MD4 delay hold vss}
}
# reset switch, loads over the pair, second stage, delay source and detector
set row2a {{MR vdd gate pd}}
set row2b {
    {M3A mirror mirror vdd}
    {M4A vdd mirror out}
    {M4B out mirror vdd}
    {M3B vdd mirror mirror}
    {M5 trip out vdd}
}
set row2c {
    {MB1P trip_b trip vdd}
    {MK4P done late vdd}
    {MK1 late delay vdd}
    {MD3 delay fired charge_gated}
    {MD2 charge_gated hold charge}
    {MD1 charge pbias vdd}
}
# crowbar sink stack, standby clamp and recovery assist on the trip node
set row3 {
    {M6D vss nbias sink3}
    {M6C sink3 nbias sink2}
    {M6B sink2 nbias sink1}
    {M6A sink1 nbias trip}
    {MB1N trip_b trip vss}
    {MCL vss rst trip}
    {MA1 trip nbias assist}
    {MA2 assist switch_on vss}
}
# one-shot latch and request, each gate's p devices over its n devices
set row4 {
    {MB2P fired trip_b vdd}
    {ML1P1 vdd early clear_stack}
    {ML1P2 clear_stack fired clear}
    {ML5 vdd clear pulse_stack1}
    {ML6 pulse_stack1 hold pulse_stack2}
    {ML7 pulse_stack2 rst pulse}
    {ML11P1 vdd fired hold_stack}
    {ML11P2 hold_stack pulse hold}
    {MK6P early done vdd}
    {MG1P1 vdd pulse gate_stack}
    {MG1P2 gate_stack rst gate}
    {MG5P switch_on gate vdd}
    {MQ1P pulse_b pulse vdd}
    {MQ3P req pulse_b vdd}
}
set row5 {
    {MB2N fired trip_b vss}
    {ML1N1 vss early clear}
    {ML1N2 clear fired vss}
    {ML8 vss clear pulse}
    {ML9 pulse hold vss}
    {ML10 vss rst pulse}
    {ML11N1 vss fired hold}
    {ML11N2 hold pulse vss}
    {MK6N early done vss}
    {MG1N1 vss pulse gate}
    {MG1N2 gate rst vss}
    {MG5N switch_on gate vss}
    {MQ1N pulse_b pulse vss}
    {MQ3N req pulse_b vss}
}

# tracks of each channel, bottom up; nets in one slot lie apart along it
set slots1 {{tail sense} nbias vref done pulse hold fired pd mirror {out late delay}}
set slots2 {{out late delay charge_gated} mirror {pd charge} pbias trip_b done fired hold gate trip}
set slots3 {{sink3 sink2 sink1 trip assist} nbias trip_b switch_on}
set slots4 {{clear_stack pulse_stack1 hold_stack gate_stack} pulse_stack2 fired trip_b early clear hold rst pulse done gate switch_on pulse_b req}
set slots5 {fired trip_b early clear hold pulse rst done gate switch_on pulse_b req}

# Local spines keep the comparator and delay nodes short: each passes between the gates of
# the rows that it crosses. The other nets climb at the right of the unit. The one-shot's
# devices start at fixed places right of the comparator, so that late, trip and delay keep
# their spines whatever the comparator's sizes; out's spine is set once the pair is placed.
array set spine {pd 4.0 mirror 5.0 late 18.6 trip 19.92 delay 23.5}
set one_shot1_x 16.25
set one_shot2_x 18.57
set zone {vss vdd nbias fired hold pulse done trip_b switch_on gate early clear pulse_b rst req}

# drop a device's source and drain as connect does, and climb its gate on Metal4 to its net's
# track in a higher tier
proc connect_up {name tier rail_net rail_y gate_tier} {
    global term net track reach
    foreach t {D S} {
        set n $net($name.$t)
        lassign $term($name.$t) x y
        if {$n eq $rail_net} {
            paint_rect metal2 [expr {$x - 0.1}] [expr {$rail_y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            via_at via1 $x $rail_y
        } else {
            set ty $track($tier.$n)
            paint_rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            via_at via2 $x $ty
            lappend reach($tier.$n) $x
        }
    }
    set n $net($name.G)
    lassign $term($name.G) x y
    set ty $track($gate_tier.$n)
    paint_rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    via_at via3 $x $ty
    lappend reach($gate_tier.$n) $x
}

# TIERS, BOTTOM UP
set tiers 1
set rail(1) 0
set y [tier vss $rail(1) $slots1]
set row1_y $y
set x [row sg13_lv_nmos $x0 $y 0.45 $row1a]
if {$x > $one_shot1_x} {error "the comparator's row ends at $x, past the one-shot's devices"}
row sg13_lv_nmos $one_shot1_x $y 0.45 $row1b
set row1 [concat $row1a $row1b]
connect 1 vss 0.25 $row1
set out_left [lindex $term(M2A.S) 0]
set out_right [lindex $term(M2B.D) 0]
set spine(out) [expr {($out_left + $out_right) / 2}]

set tiers 2
set rail(2) [expr {[row_top $row1] + 0.35}]
set y [tier vdd $rail(2) $slots2]
set row2_y $y
row sg13_hv_pmos [expr {$x0 + 0.4}] $y 0 $row2a
# The loads start just left of the pair, so that the drains of M4 stand over those of M2 and
# out climbs one straight spine between the gates of both rows.
set x [row sg13_lv_pmos [expr {$term(M1A.left) - 0.01}] $y -0.17 $row2b]
if {abs([lindex $term(M4A.S) 0] - $out_left) > 0.005 || abs([lindex $term(M4B.D) 0] - $out_right) > 0.005} {
    error "the drains of M4 do not stand over those of M2"
}
if {$x > $one_shot2_x} {error "the loads' row ends at $x, past the one-shot's devices"}
row sg13_lv_pmos $one_shot2_x $y -0.17 $row2c
set row2 [concat $row2a $row2b $row2c]
connect 2 vdd [expr {$rail(2) + 0.25}] $row2
set row2_top [row_top $row2]
paint_rect nwell 0 [expr {$rail(2) - 0.35}] $width $row2_top

set tiers 3
set rail(3) [expr {$row2_top + 0.45}]
set y [tier vss $rail(3) $slots3]
row sg13_lv_nmos $x0 $y 0.45 $row3
connect 3 vss [expr {$rail(3) + 0.25}] [lsearch -all -inline -not -index 0 $row3 MCL]

set tiers 4
set rail(4) [expr {[row_top $row3] + 0.6}]
set y [tier vdd $rail(4) $slots4]
row sg13_lv_pmos [expr {$x0 - 0.31}] $y -0.17 $row4
connect 4 vdd [expr {$rail(4) + 0.25}] $row4
# Tier 3 has no free track for rst, so the clamp's gate climbs to the rst track of tier 4, which
# is clear of devices right of the latch.
connect_up MCL 3 vss [expr {$rail(3) + 0.25}] 4
set row4_top [row_top $row4]
paint_rect nwell 0 [expr {$rail(4) - 0.35}] $width $row4_top

set tiers 5
set rail(5) [expr {$row4_top + 0.45}]
set y [tier vss $rail(5) $slots5]
row sg13_lv_nmos $x0 $y 0.45 $row5
connect 5 vss [expr {$rail(5) + 0.25}] $row5
set height [expr {[row_top $row5] + 0.3}]

# CAPACITORS
# C_int covers the upper tiers with its bottom plate on vdd. The one-shot's delay capacitor
# sits under its corner, over the delay devices, with its bottom plate on vss.
cap C1 27.3 $height
set cint_y [lindex $term(C1.box) 1]
cap C2 [expr {$spine(delay) + 2.4}] [expr {$cint_y - 0.6}]

# zone spines at the right edge
set zone_x [expr {$term(MD1.right) + 0.8}]
foreach n $zone {set spine($n) [expr {$zone_x + [lsearch $zone $n] * 0.48}]}
if {$spine($n) + 0.5 > $width} {error "spines end at $spine($n), past the unit's width $width"}

# rails onto the supply spines
foreach i {1 2 3 4 5} {
    set n [expr {$i % 2 ? "vss" : "vdd"}]
    stack $spine($n) [expr {$rail($i) + 0.25}] metal1 metal4
    lappend spine_ends($n) [expr {$rail($i) + 0.25}]
}

# bottom plates onto their rails
set cint_right [lindex $term(C1.box) 2]
strap [expr {$cint_right - 0.1}] [expr {$rail(4) + 0.25}] [expr {$cint_right + 1.0}]
lassign $term(C2.box) c2_x0 c2_y0 c2_x1 c2_y1
paint_rect metal5 [expr {$c2_x1 - 0.1}] [expr {$c2_y0 + 0.2}] [expr {$c2_x1 + 1.2}] [expr {$c2_y0 + 0.8}]
paint_rect metal5 [expr {$c2_x1 + 0.6}] 0 [expr {$c2_x1 + 1.2}] [expr {$c2_y0 + 0.8}]
stack [expr {$c2_x1 + 0.9}] 0.25 metal1 metal4
via_at metal4 [expr {$c2_x1 + 0.9}] 0.25 0.2
via_at via4 [expr {$c2_x1 + 0.9}] 0.25

top_plate pd [expr {$cint_y - 1.0}] [expr {$cint_y + 3}]
top_plate delay [expr {$c2_y0 - 0.9}] [expr {$c2_y0 + 3}]

# pins at the bottom edge
foreach n {pd rst req} {lappend spine_ends($n) 0.2}

draw_tracks
draw_spines

# PORTS
foreach n {pd rst req} {pin $n metal4 $spine($n) 0.2}
pin vss metal1 0.3 0.25
pin vdd metal1 0.3 [expr {$rail(2) + 0.25}]
foreach n {vref nbias} {pin $n metal3 0.3 $track(1.$n)}
pin pbias metal3 0.3 $track(2.pbias)
set i 0
foreach n {vdd vss vref nbias pbias pd rst req} {
    findlabel $n
    port index [incr i]
}
puts "pixel: [format %.2f $width] x [format %.2f $height] um"

# END DUMMY
# C_int, the pair and the loads at their places in the unit, every terminal on its own rail
set pair_left $term(M1A.left)
set load_left $term(M3A.left)
set pd_island [expr {$cint_y - 1.0}]
set line_y [list vref $track(1.vref) nbias $track(1.nbias) pbias $track(2.pbias)]
set load_gate_y $track(2.mirror)
array set unit_spine [array get spine]
set spine_vdd $spine(vdd)
array unset spine
array unset spine_ends
array unset track
set top pixel_dummy
load $top
foreach i {1 2 3 4 5} {rail [expr {$i % 2 ? "vss" : "vdd"}] $rail($i)}
paint_rect nwell 0 [expr {$rail(2) - 0.35}] $width $row2_top
paint_rect nwell 0 [expr {$rail(4) - 0.35}] $width $row4_top
set pair {}
foreach name {M1A M2A M2B M1B} {lappend pair [list $name vss vss vss]}
row sg13_lv_nmos $pair_left $row1_y 0.45 $pair
connect 1 vss 0.25 $pair
set loads {}
foreach name {M3A M4A M4B M3B} {lappend loads [list $name vdd vdd vdd]}
row sg13_lv_pmos $load_left $row2_y -0.17 $loads
# At the loads' length a gate's landing on the rail would sit too near its drain's drop, so
# the gates join the vdd spine on a track of their own.
foreach name {M3A M4A M4B M3B} {set net($name.G) dummy_gate}
set track(2.dummy_gate) $load_gate_y
connect 2 vdd [expr {$rail(2) + 0.25}] $loads
paint_rect metal3 [expr {[lindex [lsort -real $reach(2.dummy_gate)] 0] - 0.15}] [expr {$load_gate_y - 0.1}] [expr {$spine_vdd + 0.15}] [expr {$load_gate_y + 0.1}]
via_at via3 $spine_vdd $load_gate_y
cap C1 27.3 $height
strap [expr {$cint_right - 0.1}] [expr {$rail(4) + 0.25}] [expr {$cint_right + 1.0}]
# the top plate lands on the bottom plate's own Metal5
set x $unit_spine(pd)
paint_rect metal6 [expr {$x - 0.85}] [expr {$pd_island - 0.85}] [expr {$x + 0.85}] [expr {$cint_y + 3}]
paint_rect metal5 [expr {$x - 0.5}] [expr {$pd_island - 0.5}] [expr {$x + 0.5}] [expr {$cint_y + 0.3}]
via_at via5 $x $pd_island 0.31
foreach i {2 4} {
    stack $spine_vdd [expr {$rail($i) + 0.25}] metal1 metal4
}
paint_rect metal4 [expr {$spine_vdd - 0.1}] [expr {$rail(2) + 0.1}] [expr {$spine_vdd + 0.1}] [expr {$rail(4) + 0.4}]

# The shared lines cross the dummy too, so that they reach both ends of the array, where the
# reference meets them.
foreach {n y} $line_y {paint_rect metal3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]}

# ARRAY
# Eight units at one pitch between the dummies; rails, wells and the shared lines abut.
set top pixel_array
load $top
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$i * $width}]
    box [um $x] 0 [um $x] 0
    if {$i == 0 || $i == 9} {
        getcell pixel_dummy
        identify dummy_[expr {$i == 0 ? "left" : "right"}]
    } else {
        getcell pixel
        identify Xpixel[expr {$i - 1}]
    }
}
for {set i 0} {$i < 8} {incr i} {
    set x [expr {($i + 1) * $width}]
    foreach n {pd rst req} {pin $n$i metal4 [expr {$x + $unit_spine($n)}] 0.2}
}
pin vss metal1 [expr {$width + 0.3}] 0.25
pin vdd metal1 [expr {$width + 0.3}] [expr {$rail(2) + 0.25}]
foreach {n y} $line_y {pin $n metal3 [expr {$width + 0.3}] $y}
set ports {vdd vss vref nbias pbias}
foreach n {pd rst req} {for {set i 0} {$i < 8} {incr i} {lappend ports $n$i}}
set i 0
foreach n $ports {
    findlabel $n
    port index [incr i]
}

# OUTPUT
write_cells $out {pixel pixel_array}
puts "pixel_array: [format %.2f [expr {10 * $width}]] x [format %.2f $height] um"
quit -noprompt
