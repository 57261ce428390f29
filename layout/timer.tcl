set out build/layout
set schematic build/netlist/timer.spice
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]
read_sizes $schematic
set split(M65) 2
set split(M66) 2

set top timer
cellname rename (UNNAMED) $top
set x0 0.6
set pitch 0.42
set full {}

# NETLIST
# terminals and model of every device, for the units that are counted rather than listed
set devices [dict create]
set netlist [open $schematic]
foreach line [split [read $netlist] "\n"] {
    if {![regexp {^X(\w+) (.*)$} $line -> name rest]} continue
    set fields [lsearch -all -inline -not $rest *=*]
    dict set devices $name [dict create nets [lrange $fields 0 end-1] model [lindex $fields end]]
}
close $netlist

# resistors in series from one net to another, in order
proc chain {from to} {
    global devices
    set node $from
    set used {}
    while {$node ne $to} {
        set next ""
        dict for {name device} $devices {
            if {[dict get $device model] ne "rppd" || $name in $used} continue
            lassign [dict get $device nets] a b
            if {$a eq $node} {
                set next $b
            } elseif {$b eq $node} {
                set next $a
            } else {
                continue
            }
            lappend used $name
            break
        }
        if {$next eq ""} {error "no resistor chain from $from to $to"}
        set node $next
    }
    return $used
}

# devices of one model with their gates on one net, as diode units and output units
proc mirror_units {model gate} {
    global devices
    set diodes {}
    set outputs {}
    dict for {name device} $devices {
        lassign [dict get $device nets] drain g
        if {[dict get $device model] ne $model || $g ne $gate} continue
        if {$drain eq $gate} {lappend diodes $name} else {lappend outputs $name}
    }
    if {[llength $outputs] == 0} {error "mirror on $gate has no output"}
    return [list $diodes $outputs]
}

# An output of one unit, or of four: two in series, twice in parallel. The lower pair has its
# sources on the diodes' rail. Four come back lower, upper, upper, lower, so that both pairs are
# centred on the middle of their row of units.
proc output_order {outputs rail} {
    global devices
    if {[llength $outputs] == 1} {return $outputs}
    set upper {}
    set lower {}
    foreach name $outputs {
        if {[lindex [dict get $devices $name nets] 2] eq $rail} {lappend lower $name} else {lappend upper $name}
    }
    if {[llength $upper] != 2 || [llength $lower] != 2} {error "output {$outputs} is not two units in series twice"}
    set middle [lindex [dict get $devices [lindex $lower 0] nets] 0]
    foreach name $upper {
        if {[lindex [dict get $devices $name nets] 2] ne $middle} {error "$name does not meet the lower units at $middle"}
    }
    return [list [lindex $lower 0] {*}$upper [lindex $lower 1]]
}

proc nets_of {name} {
    lrange [dict get $::devices $name nets] 0 2
}

# a dummy takes the sizes of the unit beside it
proc dummy {name unit} {
    global size
    dict set size $name [dict get $size $unit]
}

# STACK DEVICES
# A stack device is placed by its left end and the centre of its diffusion, so that the
# short cascodes and the long bottom device of one stack line up. Its terminals stay bare.
proc bare {name x yc} {
    global term
    place_mos $name sg13_lv_nmos [size_of $name w] [size_of $name l] $x $yc
    set half [expr {($term($name.top) - $yc) / 2.0}]
    select cell $name
    move s [um $half]
    foreach label {D S G} {
        lassign $term($name.$label) tx ty
        set term($name.$label) [list $tx [expr {$ty - $half}]]
    }
}

# Metal1 from a source or drain contact up onto the gate strip at that end
proc tie {name end} {
    global term
    lassign $term($name.$end) cx cy
    lassign $term($name.G) gx gy
    if {$end eq "D"} {
        paint_rect metal1 [expr {$cx - 0.13}] [expr {$cy - 0.08}] [expr {$term($name.left) + 0.65}] [expr {$gy + 0.105}]
    } else {
        paint_rect metal1 [expr {$term($name.right) - 0.65}] [expr {$cy - 0.08}] [expr {$cx + 0.13}] [expr {$gy + 0.105}]
    }
}

proc link {from to} {
    global term
    lassign $term($from) x1 y1
    lassign $term($to) x2 y2
    paint_rect metal1 [expr {$x1 - 0.13}] [expr {$y1 - 0.08}] [expr {$x2 + 0.13}] [expr {$y2 + 0.08}]
}

# gate strip up to Metal4 at its centre
proc gate_stack {name} {
    global term
    lassign $term($name.G) gx gy
    paint_rect metal2 [expr {$gx - 0.26}] [expr {$gy - 0.145}] [expr {$gx + 0.26}] [expr {$gy + 0.145}]
    via_at via2 $gx $gy
    via_at metal3 $gx $gy 0.2
    via_at via3 $gx $gy
}

# Metal1 for a via1 at the end of a thin stub, wide enough for its endcap
proc landing {x y} {
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
}

# a substrate or well tap rail from x0 to x1
proc tap {kind x0 x1 y} {
    set implant [expr {$kind eq "vss" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "vss" ? "psc" : "nsc"}]
    paint_rect metal1 $x0 $y $x1 [expr {$y + 0.5}]
    paint_rect $implant [expr {$x0 + 0.35}] [expr {$y + 0.07}] [expr {$x1 - 0.35}] [expr {$y + 0.43}]
    paint_rect $contact [expr {$x0 + 0.45}] [expr {$y + 0.15}] [expr {$x1 - 0.45}] [expr {$y + 0.35}]
}

# COMPARATOR AND CONTROL
# Rows are {name left gate right}. The pair is split ABBA as in the pixel, so that a gradient
# across it gives no offset, and its loads sit above it. The precharge switches, the latch and
# the output buffer follow.
set row1 {
    {M1 p1 nbias vss}
    {M2 vss nbias p1}
    {M67 tail nbias vss}
    {M65A ld ct tail}
    {M66A tail vth oa}
    {M66B oa vth tail}
    {M65B tail ct ld}
    {M69 s2 nbias vss}
    {M81 qb s2 vss}
    {M82 vss q qb}
    {M78 q qb vss}
    {M77 q tstart vss}
    {M72 tstartb tstart vss}
    {M74 vss tstartb kgate}
    {M84 qn q vss}
    {M86 vss qn tmo}
}
set row2 {
    {M63 ld ld vdd}
    {M64 vdd ld oa}
    {MOA oa tstartb vdd}
    {M68 s2 oa vdd}
    {M70 vdd qn s2}
    {M60 vdd tstartb mid}
    {M61 mid tstartb ct}
    {M62 mid kgate vth}
    {M71 tstartb tstart vdd}
    {M73 vdd tstartb kgate}
    {M75 vdd tstart q_s}
    {M76 q_s qb q}
    {M79 vdd s2 qb_s}
    {M80 qb_s q qb}
    {M83 qn q vdd}
    {M85 vdd qn tmo}
}
set slots1 {{tail tmo} nbias p1 ct vth ld oa s2 tstart tstartb kgate q qb qn}
set slots2 {{mid q_s qb_s} ld oa s2 qn tstartb ct kgate vth tstart q qb tmo}
set zone {p1 nbias vth vdd ld oa s2 tstart tstartb kgate q qb qn tmo}

set tiers 1
set rail(1) 0
set y [channel_over $rail(1) $slots1]
row sg13_lv_nmos $x0 $y 0.45 $row1
connect 1 vss 0.25 $row1

set tiers 2
set rail(2) [expr {[row_top $row1] + 0.35}]
set y [channel_over $rail(2) $slots2]
row sg13_lv_pmos [expr {$x0 - 0.31}] $y -0.17 $row2
connect 2 vdd [expr {$rail(2) + 0.25}] $row2
set row2_top [row_top $row2]

# zone spines at the right of the rows, then ct's spine clear of every other track
set zone_x [expr {max($term([lindex $row1 end 0].right), $term([lindex $row2 end 0].right)) + 0.8}]
foreach n $zone {set spine($n) [expr {$zone_x + [lsearch $zone $n] * 0.48}]}
set logic_width [expr {$spine([lindex $zone end]) + 0.5}]
set spine(ct) [expr {$logic_width + 0.5}]

# CASCODED NMOS MIRROR
# Each stack is one row, its two 40 um cascodes and 64 um bottom device end to end, and the
# stacks are stacked at a 2.2 um pitch. The long channels then run along the block and the
# block is as tall as R_t, where stacks drawn as columns would be about 150 um tall.
# The output stack takes the middle rows, with a dummy stack at each end, because the ratio of
# diode stacks to the output stack sets k and so the time-out. An output of four bottom units
# takes four rows: the output cascodes share the first upper unit's row, and the other three
# hold dummy cascodes on vss.
set stacks {}
set outputs {}
foreach gate {ncas2 ncas n2} {
    lassign [mirror_units sg13_lv_nmos $gate] diodes column_outputs
    lappend stacks $diodes
    lappend outputs $column_outputs
}
lassign $outputs top_output middle_output bottom_output
if {[llength $top_output] != 1 || [llength $middle_output] != 1} {error "the output cascodes are not single devices"}
set bottom_output [output_order $bottom_output vss]
set series [expr {[llength $bottom_output] > 1}]
set stack_count [llength [lindex $stacks 0]]
foreach column $stacks {
    if {[llength $column] != $stack_count} {error "the cascode mirror's columns hold unequal units"}
}
set rows {}
foreach side {0 1} {
    set names {}
    foreach part {T C B} column $stacks {
        lappend names D$part$side
        dummy D$part$side [lindex $column 0]
    }
    set edge($side) [list dummy $names]
}
set output_rows {}
set cascodes_placed 0
foreach unit $bottom_output {
    set on_cascodes [expr {[lindex [dict get $devices $unit nets] 2] ne "vss"}]
    if {!$cascodes_placed && ($on_cascodes || !$series)} {
        lappend output_rows [list output [list {*}$top_output {*}$middle_output $unit]]
        set cascodes_placed 1
        continue
    }
    set names {}
    foreach part {T C} column [lrange $stacks 0 1] {
        lappend names D$part$unit
        dummy D$part$unit [lindex $column 0]
    }
    lappend output_rows [list unit [list {*}$names $unit]]
}
lappend rows $edge(0)
for {set i 0} {$i < $stack_count} {incr i} {
    if {$i == $stack_count / 2} {lappend rows {*}$output_rows}
    set names {}
    foreach column $stacks {lappend names [lindex $column $i]}
    lappend rows [list diode $names]
}
lappend rows $edge(1)

set block_left [expr {$spine(ct) + 1.2}]
set stack_y 2.0
set series_ends {}
set upper_ends {}
set dummy_vss {}
foreach row $rows {
    lassign $row role names
    set x $block_left
    foreach name $names {
        bare $name $x $stack_y
        set x [expr {$term($name.right) + 0.45}]
    }
    lassign $names upper middle lower
    set vss_x [expr {$term($lower.right) + 0.35}]
    link $upper.S $middle.D
    if {$role eq "unit"} {
        foreach name [list $upper $middle] {tie $name D; tie $name S}
        lappend dummy_vss $term($middle.S)
        if {[lindex [dict get $devices $lower nets] 2] eq "vss"} {link $middle.S $lower.D}
    } else {
        link $middle.S $lower.D
    }
    if {$role eq "diode"} {
        foreach name $names {tie $name D}
    } elseif {$role eq "dummy"} {
        foreach name $names {tie $name D; tie $name S}
    }
    if {$role in {output diode}} {
        foreach name $names n {ncas2 ncas n2} {
            gate_stack $name
            set spine($n) [lindex $term($name.G) 0]
            lappend spine_ends($n) [lindex $term($name.G) 1]
        }
    } elseif {$role eq "unit"} {
        gate_stack $lower
        lappend spine_ends(n2) [lindex $term($lower.G) 1]
    }
    if {$role eq "output"} {
        lassign $term($upper.D) cx cy
        paint_rect metal1 [expr {$spine(ct) - 0.1}] [expr {$cy - 0.08}] [expr {$cx + 0.13}] [expr {$cy + 0.08}]
        landing $spine(ct) $cy
        stack $spine(ct) $cy metal1 metal4
        lappend spine_ends(ct) $cy
    }

    # The series units' far ends meet on Metal2; every other bottom device ends on vss.
    if {$series && $role in {output unit}} {
        lappend series_ends $term($lower.S)
        if {[lindex [dict get $devices $lower nets] 2] ne "vss"} {lappend upper_ends $term($lower.D)}
    } else {
        lassign $term($lower.S) sx sy
        paint_rect metal1 [expr {$sx - 0.13}] [expr {$sy - 0.08}] $vss_x [expr {$sy + 0.08}]
        landing $vss_x $sy
        via_at via1 $vss_x $sy
    }
    set block_top [expr {$stack_y + 0.8}]
    set stack_y [expr {$stack_y + 2.2}]
}

# Series units: the middle node joins the right ends, the upper pair's drains the left ends.
# Each Metal2 strip sits 0.02 um outward of its contacts, clear of the gate straps' Metal2.
foreach ends [list $series_ends $upper_ends] offset {0.02 -0.02} {
    if {[llength $ends] == 0} continue
    set ys {}
    foreach end $ends {
        lassign $end ex ey
        set ex [expr {$ex + $offset}]
        via_at via1 $ex $ey
        lappend ys $ey
    }
    set ys [lsort -real $ys]
    paint_rect metal2 [expr {$ex - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$ex + 0.1}] [expr {[lindex $ys end] + 0.15}]
}

# Dummy cascodes beside the series units reach the vss strip on Metal3, over the Metal2 ends.
# Their landing takes in the end of the cascode's own gate strap, which is on vss too.
foreach end $dummy_vss {
    lassign $end dx dy
    landing $dx $dy
    stack $dx $dy metal1 metal3
    paint_rect metal2 [expr {$dx - 0.4}] [expr {$dy - 0.2}] [expr {$dx + 0.2}] [expr {$dy + 0.45}]
    paint_rect metal3 [expr {$dx - 0.2}] [expr {$dy - 0.1}] [expr {$vss_x + 0.15}] [expr {$dy + 0.1}]
    via_at via2 $vss_x $dy
}

# taps above the block and its sources onto both vss rails
set block_rail [expr {$block_top + 0.6}]
tap vss [expr {$block_left - 0.3}] [expr {$vss_x + 0.4}] $block_rail
paint_rect metal2 [expr {$vss_x - 0.15}] 0.1 [expr {$vss_x + 0.15}] [expr {$block_rail + 0.4}]
via_at via1 $vss_x 0.25
via_at via1 $vss_x [expr {$block_rail + 0.25}]

# S2 HOLD
# MS2 stands on the block's tap in a tier of its own, because one more device in the NMOS row
# would widen the cell, which the line macro abuts to the reference.
set tiers 4
set hold {{MS2 s2 tstart vss}}
set y [channel_over $block_rail {s2 tstart}]
row sg13_lv_nmos $block_left $y 0.45 $hold
connect 4 vss [expr {$block_rail + 0.25}] $hold

# TIME RESISTOR
# R_t's strips lie side by side in one n-well with one guard ring on vdd and a dummy strip at
# each end, so that every strip has the same neighbours and vth follows I_R R_t. They are
# joined in series, alternately at the bottom and the top, from vdd at the first strip's top
# to vth. The count is that of the schematic's chain, so a change there reaches the layout.
set chain [chain vdd vth]
set strip_count [llength $chain]
set unit [lindex $chain 0]
strips Rt [expr {$strip_count + 2}] [size_of $unit w] [size_of $unit l] [expr {$vss_x + 1.5}] 1.5 n
set rt_top $term(Rt.top)
set rt_bottom $term(Rt.bottom)
for {set i 1} {$i < $strip_count} {incr i} {
    set end [expr {$i % 2 ? "bottom" : "top"}]
    link Rt.$i.$end Rt.[expr {$i + 1}].$end
}
set vth_end [expr {$strip_count % 2 ? "bottom" : "top"}]

# ends on vdd up or down onto the guard ring's bars, about 0.4 um inside the cell
foreach i [list 0 1 0 [expr {$strip_count + 1}] [expr {$strip_count + 1}]] end {top top bottom top bottom} {
    lassign $term(Rt.$i.$end) x y
    set bar [expr {$end eq "top" ? $rt_top - 0.4 : $rt_bottom + 0.4}]
    paint_rect metal1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] $bar
}

# PMOS RATIO MIRROR
# One row of units on vth, the output units in the middle and a dummy unit at each end,
# because the ratio of diode units to the output sets k and so the time-out.
lassign [mirror_units sg13_lv_pmos p1] diodes output
set output [output_order $output vth]
dummy DPL [lindex $diodes 0]
dummy DPR [lindex $diodes 0]
set half [expr {[llength $diodes] / 2}]
set row3 [list {DPL vdd vdd vdd}]
foreach name [concat [lrange $diodes 0 $half-1] $output [lrange $diodes $half end]] {
    lappend row3 [list $name {*}[nets_of $name]]
}
lappend row3 {DPR vdd vdd vdd}

# The gate net p1 takes the top track, over the series node of the output units, which has no
# spine, so that no spine from below meets a gate drop coming down from the row.
set middle {}
if {[llength $output] > 1} {set middle [lindex [dict get $devices [lindex $output 0] nets] 0]}
set tiers 3
set rail(3) [expr {$rt_top + 0.2}]
set y [channel_over $rail(3) [list vth ncas2 nbias $middle p1]]
row sg13_lv_pmos [expr {$x0 - 0.31}] $y -0.17 $row3
connect 3 vdd [expr {$rail(3) + 0.25}] $row3
set row3_top [row_top $row3]
set height [expr {$row3_top + 0.3}]
set width [expr {max($term(Rt.right), $term(DPR.right)) + 0.6}]

# RAILS AND WELLS
rail vss $rail(1)
rail vdd $rail(3)
paint_rect nwell 0 [expr {$rail(3) - 0.35}] $width $row3_top
set full_width $width
set width $logic_width
rail vdd $rail(2)
paint_rect nwell 0 [expr {$rail(2) - 0.35}] $width $row2_top
set width $full_width

# guard ring onto the vdd rail above it
paint_rect metal1 [expr {$term(Rt.left) + 1.0}] [expr {$rt_top - 0.5}] [expr {$term(Rt.right) - 1.0}] [expr {$rail(3) + 0.1}]

# vth from the chain's last strip up to its track
lassign $term(Rt.$strip_count.$vth_end) x y
stack $x $y metal2 metal4
paint_rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$track(3.vth) + 0.15}]
via_at via3 $x $track(3.vth)
lappend reach(3.vth) $x

# supplies of the control tier
foreach i {2 3} {
    stack $spine(vdd) [expr {$rail($i) + 0.25}] metal1 metal4
    lappend spine_ends(vdd) [expr {$rail($i) + 0.25}]
}

# TIMING CAPACITOR
# C_t is one plate, with no unit edges to mismatch, over the control tiers and the left of
# the NMOS mirror. Its bottom plate is on vdd.
set cap_right [expr {max($spine(ct) + 2.0, [size_of C1 w] + 1.2)}]
cap C1 $cap_right $height
set cap_bottom [lindex $term(C1.box) 1]
strap [expr {$cap_right - 0.1}] [expr {$rail(3) + 0.25}] [expr {$cap_right + 1.0}]
top_plate ct [expr {$cap_bottom - 1.0}] [expr {$cap_bottom + 3}]

# pins at the bottom and right edges
foreach n {tstart tmo} {lappend spine_ends($n) 0.2}
lappend reach(3.nbias) [expr {$width - 0.15}]

draw_tracks
draw_spines

# PORTS
foreach n {tstart tmo} {pin $n metal4 $spine($n) 0.2}
pin nbias metal3 [expr {$width - 0.3}] $track(3.nbias)
pin vss metal1 [expr {$width - 0.3}] 0.25
pin vdd metal1 [expr {$width - 0.3}] [expr {$rail(3) + 0.25}]
set i 0
foreach n {vdd vss nbias tstart tmo} {
    findlabel $n
    port index [incr i]
}
puts "timer: [format %.2f $width] x [format %.2f $height] um"

# OUTPUT
write_cells $out {timer}
quit -noprompt
