set out build/layout
set schematic build/netlist/pixel.spice
file mkdir $out
snap internal

# DRAWING PRIMITIVES
proc um {value} {return [format %.3fum $value]}

proc paint_rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via_at {layer x y {half 0.1}} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# metal from m1 up to m4 at one point, with each landing large enough for its area rule
proc stack {x y from to} {
    set vias {metal1 via1 metal2 via2 metal3 via3 metal4}
    for {set i [lsearch $vias $from]} {$i < [lsearch $vias $to]} {incr i 2} {
        via_at [lindex $vias [expr {$i + 1}]] $x $y
        if {$i + 2 < [lsearch $vias $to]} {via_at [lindex $vias [expr {$i + 2}]] $x $y 0.2}
    }
}

# DEVICES
# A device is placed by the lower left corner of its generated cell. Its sources and drains
# get Metal1 tails below the row, so that no Metal2 passes its gate contact.
proc mos {name gen w l x y} {
    global term top
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$gen $name w $w l $l nf 1 botc 0 viasrc 0 viadrn 0
    load [instance list celldef $name]
    select top cell
    lassign [box values] llx lly urx ury
    foreach label {D S G} {
        box -999um -999um -999um -999um
        findlabel $label
        lassign [box values] lx ly
        set term($name.$label) [list [expr {$x - $llx + $lx}] [expr {$y - $lly + $ly}]]
    }
    load $top
    set term($name.left) $x
    set term($name.right) [expr {$x + $urx - $llx}]
    set tail [expr {$y - 0.35}]
    foreach label {D S} {
        lassign $term($name.$label) tx ty
        paint_rect metal1 [expr {$tx - 0.11}] [expr {$tail - 0.16}] [expr {$tx + 0.11}] $ty
        via_at via1 $tx $tail
        set term($name.$label) [list $tx $tail]
    }
    lassign $term($name.G) gx gy
    paint_rect metal2 [expr {$gx - 0.26}] [expr {$gy - 0.145}] [expr {$gx + 0.26}] [expr {$gy + 0.145}]
    via_at via2 $gx $gy
    via_at metal3 $gx $gy 0.2
    via_at via3 $gx $gy
}

# a row of devices from x, left to right, each {name left gate right ?space?}; gives the next x
proc row {gen x y gap devices} {
    global net term
    foreach device $devices {
        lassign $device name drain gate source space
        if {$space ne ""} {set x [expr {$x + $space}]}
        mos $name $gen [size_of $name w] [size_of $name l] $x $y
        foreach t {D G S} n [list $drain $gate $source] {set net($name.$t) $n}
        set x [expr {$term($name.right) + $gap}]
    }
    return $x
}

# RAILS
proc rail {kind y} {
    global width
    paint_rect metal1 0 $y $width [expr {$y + 0.5}]
    if {$kind eq "vss"} {
        paint_rect psd 0.35 [expr {$y + 0.07}] [expr {$width - 0.35}] [expr {$y + 0.43}]
        paint_rect psc 0.45 [expr {$y + 0.15}] [expr {$width - 0.45}] [expr {$y + 0.35}]
    } else {
        paint_rect nsd 0.35 [expr {$y + 0.07}] [expr {$width - 0.35}] [expr {$y + 0.43}]
        paint_rect nsc 0.45 [expr {$y + 0.15}] [expr {$width - 0.45}] [expr {$y + 0.35}]
    }
}

# CHANNELS
# Every net of a row is a horizontal Metal3 track in the channel under the row. Sources and
# drains drop to it on Metal2, gates on Metal4, and a net that leaves its row climbs a Metal4
# spine. Each slot of a channel is one track; nets in one slot must not overlap along it.
proc channel {tier y slots} {
    global track
    foreach slot $slots {
        foreach name $slot {set track($tier.$name) $y}
        set y [expr {$y + 0.42}]
    }
}

# drop every terminal of a tier onto its track, or onto the rail for the rail's own net
proc connect {tier rail_net rail_y devices} {
    global term net track reach
    foreach device $devices {
        set name [lindex $device 0]
        foreach t {D G S} {
            set n $net($name.$t)
            lassign $term($name.$t) x y
            if {$n eq $rail_net && $t ne "G"} {
                paint_rect metal2 [expr {$x - 0.1}] [expr {$rail_y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                via_at via1 $x $rail_y
                continue
            }
            if {$n eq $rail_net} {
                paint_rect metal4 [expr {$x - 0.1}] [expr {$rail_y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                stack $x $rail_y metal1 metal4
                continue
            }
            if {![info exists track($tier.$n)]} {error "net $n of $name has no track in tier $tier"}
            set ty $track($tier.$n)
            if {$t eq "G"} {
                paint_rect metal4 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                via_at via3 $x $ty
            } else {
                paint_rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                via_at via2 $x $ty
            }
            lappend reach($tier.$n) $x
        }
    }
}

# tracks from their leftmost to their rightmost drop, or across the unit for shared lines
proc draw_tracks {} {
    global track reach width spine full
    foreach key [array names track] {
        lassign [split $key .] tier n
        set xs [expr {[info exists reach($key)] ? $reach($key) : {}}]
        if {[info exists spine($n)]} {lappend xs $spine($n)}
        if {[lsearch $full $n] >= 0} {
            paint_rect metal3 0 [expr {$track($key) - 0.1}] $width [expr {$track($key) + 0.1}]
        } elseif {[llength $xs] > 1} {
            set xs [lsort -real $xs]
            paint_rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$track($key) - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$track($key) + 0.1}]
        } else {
            error "track $key reaches [llength $xs] point"
        }
    }
}

# Metal4 spines join a net's tracks in several channels; pins carry them to the bottom edge
proc draw_spines {} {
    global track spine spine_ends
    foreach n [array names spine] {
        set ys {}
        foreach key [array names track *.$n] {lappend ys $track($key)}
        if {[info exists spine_ends($n)]} {lappend ys {*}$spine_ends($n)}
        set ys [lsort -real $ys]
        set x $spine($n)
        paint_rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
        foreach key [array names track *.$n] {via_at via3 $x $track($key)}
    }
}

# UNIT PIXEL
set top pixel
cellname rename (UNNAMED) $top
set x0 0.6
set width 39.2
set pitch 0.42
set full {vref nbias pbias}

# Rows are listed left to right as {name left gate right}; left and right are the nets of the
# generated device's two diffusions, so a drain can face its neighbour; space is extra room
# before the device. Sizes come from the
# schematic's netlist. A pair split for common centroid (M1A and M1B) takes XM1's width per finger.
set size [dict create]
set netlist [open $schematic]
foreach line [split [read $netlist] "\n"] {
    if {![regexp {^X(\w+) } $line -> name]} continue
    set values [dict create ng 1]
    foreach {- key value} [regexp -all -inline {(\w+)=([0-9.e+-]+)u?\M} $line] {dict set values $key $value}
    dict set size $name $values
}
close $netlist
proc size_of {name key} {
    global size
    set scale 1
    if {![dict exists $size $name]} {
        set name [string range $name 0 end-1]
        set scale [dict get $size $name ng]
    }
    if {![dict exists $size $name]} {error "$name is not in the schematic"}
    set value [dict get $size $name $key]
    if {$value < 1e-3} {set value [expr {$value * 1e6}]}
    return [expr {$value / ($key eq "w" ? $scale : 1)}]
}

# comparator input: tail, ABBA pair with the outputs in the middle, one-shot sense and delay reset
set row1 {
    {MT tail nbias vss}
    {M1A mirror pd tail}
    {M2A tail vref out}
    {M2B out vref tail}
    {M1B tail pd mirror}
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
    {MB1P trip_b trip vdd}
    {MK4P done late vdd}
    {MK1 late delay vdd}
    {MD3 delay fired charge_gated}
    {MD2 charge_gated hold charge}
    {MD1 charge pbias vdd}
}
# crowbar sink stack and recovery assist on the trip node
set row3 {
    {M6D vss nbias sink3}
    {M6C sink3 nbias sink2}
    {M6B sink2 nbias sink1}
    {M6A sink1 nbias trip}
    {MB1N trip_b trip vss}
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
# the rows that it crosses. The other nets climb at the right of the unit.
array set spine {pd 4.0 mirror 5.0 out 10.765 late 18.6 trip 19.92 delay 23.5}
set zone {vss vdd nbias fired hold pulse done trip_b switch_on gate early clear pulse_b rst req}

proc row_top {devices} {
    global term
    set top 0
    foreach device $devices {set top [expr {max($top, [lindex $term([lindex $device 0].G) 1])}]}
    return [expr {$top + 0.2}]
}
proc tier {kind rail_y slots} {
    rail $kind $rail_y
    set first [expr {$rail_y + 0.85}]
    channel $::tiers $first $slots
    return [expr {$first + ([llength $slots] - 1) * $::pitch + 0.8}]
}

# TIERS, BOTTOM UP
set tiers 1
set rail(1) 0
set y [tier vss $rail(1) $slots1]
set row1_y $y
row sg13_lv_nmos $x0 $y 0.45 $row1
connect 1 vss 0.25 $row1

set tiers 2
set rail(2) [expr {[row_top $row1] + 0.35}]
set y [tier vdd $rail(2) $slots2]
set row2_y $y
row sg13_hv_pmos [expr {$x0 + 0.4}] $y 0 $row2a
# loads start where the pair starts, less the generated n-well margin
row sg13_lv_pmos [expr {$term(M1A.left) - 0.31}] $y -0.17 $row2b
set row2 [concat $row2a $row2b]
connect 2 vdd [expr {$rail(2) + 0.25}] $row2
set row2_top [row_top $row2]
paint_rect nwell 0 [expr {$rail(2) - 0.35}] $width $row2_top

set tiers 3
set rail(3) [expr {$row2_top + 0.45}]
set y [tier vss $rail(3) $slots3]
row sg13_lv_nmos $x0 $y 0.45 $row3
connect 3 vss [expr {$rail(3) + 0.25}] $row3

set tiers 4
set rail(4) [expr {[row_top $row3] + 0.6}]
set y [tier vdd $rail(4) $slots4]
row sg13_lv_pmos [expr {$x0 - 0.31}] $y -0.17 $row4
connect 4 vdd [expr {$rail(4) + 0.25}] $row4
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
# A capacitor is placed by its plate's upper right corner.
proc cap {name x y} {
    global term
    set w [size_of $name w]
    set l [size_of $name l]
    set x0 [expr {$x - $w - 1.2}]
    set y0 [expr {$y - $l - 1.2}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    set term($name.box) [list $x0 $y0 $x $y]
}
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

# a bottom plate onto a rail: Metal5 strap clear of the MIM edge, then vias down to Metal1
proc strap {x_from y x_stack} {
    paint_rect metal5 $x_from [expr {$y - 0.3}] [expr {$x_stack + 0.3}] [expr {$y + 0.3}]
    stack $x_stack $y metal1 metal4
    via_at metal4 $x_stack $y 0.2
    via_at via4 $x_stack $y
}
set cint_right [lindex $term(C1.box) 2]
strap [expr {$cint_right - 0.1}] [expr {$rail(4) + 0.25}] [expr {$cint_right + 1.0}]
lassign $term(C2.box) c2_x0 c2_y0 c2_x1 c2_y1
paint_rect metal5 [expr {$c2_x1 - 0.1}] [expr {$c2_y0 + 0.2}] [expr {$c2_x1 + 1.2}] [expr {$c2_y0 + 0.8}]
paint_rect metal5 [expr {$c2_x1 + 0.6}] 0 [expr {$c2_x1 + 1.2}] [expr {$c2_y0 + 0.8}]
stack [expr {$c2_x1 + 0.9}] 0.25 metal1 metal4
via_at metal4 [expr {$c2_x1 + 0.9}] 0.25 0.2
via_at via4 [expr {$c2_x1 + 0.9}] 0.25

# a top plate onto its spine: TopMetal1 down to a Metal5 landing with TopVia1 and Via4
proc top_plate {n y y_plate} {
    global spine spine_ends
    set x $spine($n)
    paint_rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] $y_plate
    paint_rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via_at via5 $x $y 0.31
    via_at via4 $x $y
    lappend spine_ends($n) $y
}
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
connect 2 vdd [expr {$rail(2) + 0.25}] $loads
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
set here [pwd]
cd $out
writeall force
foreach cell {pixel pixel_array} {
    load $cell
    gds write $cell.gds
}
cd $here
puts "pixel_array: [format %.2f [expr {10 * $width}]] x [format %.2f $height] um"
quit -noprompt
