snap internal

# GLOBALS
# Each script sets top (the cell being drawn), width (in um), pitch (the track pitch) and full
# (nets whose tracks cross the whole cell) before it draws with these procedures.

# PRIMITIVES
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
# A device is placed by the lower left corner of its generated cell, and its terminals are the
# generator's labels.
proc place_mos {name gen w l x y} {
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
    set term($name.top) [expr {$y + $ury - $lly}]
}

# A device in a row gets Metal1 tails on its source and drain below the row, so that no Metal2
# passes its gate contact, and its gate climbs to Metal4.
proc mos {name gen w l x y} {
    global term
    place_mos $name $gen $w $l $x $y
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

# Unit strips of rppd side by side in one generated cell with one guard ring, placed by its
# lower left corner. Strip i has its ends at term(NAME.i.top) and term(NAME.i.bottom), left to
# right, or with turn set, the cell turned a quarter counterclockwise so that the strips lie
# along x, term(NAME.i.left) and term(NAME.i.right), bottom up. term(NAME.ring) is the guard
# ring's inset from the cell's edge. The strips get the kit's bar-less contacts (CntB.h1), and
# body picks the ring's type: p on the substrate, n for strips in an n-well. Magic writes them
# without EXTBlock, which layout/extblock.py adds to the GDS.
# The generator places the cell by a fixed box 0.46 um inside its guard ring, so terminals are
# taken from the placed instance's own box. Each end's Metal2 pad is grown past M2.d.
proc strips {name count w l x y {body p} {turn 0}} {
    global term top
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l nx $count bar 0 n_guard [expr {$body eq "n"}]
    if {$turn} {
        select cell $name
        clockwise 270
        select cell $name
        move to [um $x] [um $y]
    }
    select cell $name
    lassign [box values] ix0 iy0 ix1 iy1
    load [instance list celldef $name]
    select top cell
    lassign [box values] llx lly urx ury
    box -999um -999um -999um -999um
    findlabel B
    set term($name.ring) [expr {[lindex [box values] 1] - $lly}]
    for {set i 0} {$i < $count} {incr i} {
        foreach label [list R1_$i R2_$i] end [expr {$turn ? {left right} : {top bottom}}] {
            box -999um -999um -999um -999um
            findlabel $label
            lassign [box values] lx ly
            set u [expr {$lx - $llx}]
            set v [expr {$ly - $lly}]
            if {$turn} {
                set term($name.$i.$end) [list [expr {$ix0 + $ury - $lly - $v}] [expr {$iy0 + $u}]]
            } else {
                set term($name.$i.$end) [list [expr {$ix0 + $u}] [expr {$iy0 + $v}]]
            }
        }
    }
    load $top
    for {set i 0} {$i < $count} {incr i} {
        foreach end [expr {$turn ? {left right} : {top bottom}}] {via_at metal2 {*}$term($name.$i.$end) 0.2}
    }
    set term($name.left) $ix0
    set term($name.right) $ix1
    set term($name.bottom) $iy0
    set term($name.top) $iy1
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

# SIZES
# Every size comes from the schematic's netlist. A device split into fingers for matching (M1A
# and M1B) takes its schematic device's width shared among split(M1) fingers, or among its ng.
proc read_sizes {schematic} {
    global size
    set size [dict create]
    set netlist [open $schematic]
    foreach line [split [read $netlist] "\n"] {
        if {![regexp {^X(\w+) } $line -> name]} continue
        set values [dict create ng 1]
        foreach {- key value} [regexp -all -inline {(\w+)=([0-9.e+-]+)u?\M} $line] {dict set values $key $value}
        dict set size $name $values
    }
    close $netlist
}

proc size_of {name key} {
    global size split
    set scale 1
    if {![dict exists $size $name]} {
        set name [string range $name 0 end-1]
        if {![dict exists $size $name]} {error "$name is not in the schematic"}
        set scale [expr {[info exists split($name)] ? $split($name) : [dict get $size $name ng]}]
    }
    set value [dict get $size $name $key]
    if {$value < 1e-3} {set value [expr {$value * 1e6}]}
    return [expr {double($value) / ($key eq "w" ? $scale : 1)}]
}

# TIERS
# the top of a row's gate contacts, and a rail with the channel above it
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

# a tier's channel without its rail, for a cell whose width is known only once its rows are in
proc channel_over {rail_y slots} {
    channel $::tiers [expr {$rail_y + 0.85}] $slots
    return [expr {$rail_y + 0.85 + ([llength $slots] - 1) * $::pitch + 0.8}]
}

# CAPACITORS
# A capacitor is placed by its plate's upper right corner. The generator's own limit of 30 um
# a side is raised to the plate's size.
proc cap {name x y} {
    global term
    set w [size_of $name w]
    set l [size_of $name l]
    set x0 [expr {$x - $w - 1.2}]
    set y0 [expr {$y - $l - 1.2}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmax $w lmax $l
    set term($name.box) [list $x0 $y0 $x $y]
}

# a bottom plate onto a rail: Metal5 strap clear of the MIM edge, then vias down to Metal1
proc strap {x_from y x_stack} {
    paint_rect metal5 $x_from [expr {$y - 0.3}] [expr {$x_stack + 0.3}] [expr {$y + 0.3}]
    stack $x_stack $y metal1 metal4
    via_at metal4 $x_stack $y 0.2
    via_at via4 $x_stack $y
}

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

# OUTPUT
# Each script keeps its Magic cells in a folder of its own under out, named for its last cell,
# and writes the GDS of the cells that it lists to out.
proc write_cells {out cells} {
    set here [pwd]
    set folder [file join $out [lindex $cells end]]
    file mkdir $folder
    cd $folder
    writeall force
    foreach cell $cells {
        load $cell
        gds write [file join $here $out $cell.gds]
    }
    cd $here
}
