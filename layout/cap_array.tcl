# majlo capacitor array, the units of design/cap_array.sch with their tracks, shields and m4 bus
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl

# capacitor array unit and floor plan, top row first
set unit 8.5
set kinds {d {vss vss} 1 {j s1} b {j r} a {d r} A {d out} o {x j} m {r out}}
set floorplan {
    d d d d d d d
    d d 1 a 1 d d
    d 1 o a o a d
    d a o A o 1 d
    d 1 o b o a d
    d a o a o 1 d
    d 1 m m m 1 d
    d d d d d d d
}
set columns 7

set shielded {x j}
set bus_order {vss x vss j vss d r s1 out}

file mkdir build/layout

units internal
snap internal
drc off
cellname create cap_array
load cap_array

source layout/geometry.tcl

# a device cell and its measured geometry in its own frame
proc measure {cell layers} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load cap_array
    return [lmap v $bbox {u $v}]
}
proc cellbox {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    load cap_array
    return [lmap v $bbox {u $v}]
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [i $x] [i $y]]
}

# tracks in a channel, with x and j each between vss shields
proc order_tracks {nets} {
    global shielded
    set plain [lsort [lmap n $nets {if {$n in [concat $shielded vss]} continue; set n}]]
    set inner [lmap n $shielded {if {$n ni $nets} continue; set n}]
    if {[llength $inner] == 0} {
        if {"vss" in $nets} {lappend plain vss}
        return $plain
    }
    lappend plain vss
    foreach n $inner {lappend plain $n vss}
    return $plain
}


# capacitor array and the m4 bus under it, the first unit 1.5 um right of the cell's left edge
set pitch3 0.75
set pitch2a 0.8
set pitch4 0.7
set width4 0.4
set bus_y {}
set k 0
foreach n $bus_order {lappend bus_y [expr {-$k * $pitch4}]; incr k}
# the band of the bus from its top row to the vss row below the last x or j row, which other
# tracks cross on m2 under m3 vss covers
set band_last [expr {[tcl::mathfunc::max {*}[lmap n $shielded {lindex [lsearch -all $bus_order $n] end}]] + 1}]
set band_top [expr {[lindex $bus_y 0] + 1.0}]
set band_bottom [expr {[lindex $bus_y $band_last] - 0.1}]
set band_hop [expr {$band_top + 0.6}]
proc bus_rows {n} {
    global bus_order bus_y
    return [lmap k [lsearch -all $bus_order $n] {lindex $bus_y $k}]
}
set bus_reach [dict create]

set ucell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
set capx1 [lindex [measure $ucell mimcap] 0]
lassign [measure $ucell metal3] -> m3y1 m3x2 m3y2
lassign [measure $ucell mimcapcontact] tpx1 -> tpx2
set rows [expr {[llength $floorplan] / $columns}]
set row_pitch [expr {$m3y2 - $m3y1 + 1.4}]
set ay0 [expr {0.2 + 1.6 - $m3y1}]

proc kind_at {r c} {
    global floorplan columns rows
    return [lindex $floorplan [expr {($rows - 1 - $r) * $columns + $c}]]
}
proc column_nets {c side} {
    global kinds rows
    set nets {}
    for {set r 0} {$r < $rows} {incr r} {
        set k [kind_at $r $c]
        if {$side eq "top" && $k eq "d"} continue
        lappend nets [lindex [dict get $kinds $k] [expr {$side eq "top" ? 0 : 1}]]
    }
    return [lsort -unique $nets]
}

# columns left to right. Channel c, right of column c, holds bottom-plate tracks on m2
# and then top-plate tracks on m3
set cx [expr {1.5 - $capx1}]
set array_tracks {}
set track_groups {}
set reach_y [dict create]
for {set c 0} {$c < $columns} {incr c} {
    dict set column_x $c $cx
    set bottom [order_tracks [column_nets $c bottom]]
    set top [expr {$c + 1 < $columns ? [order_tracks [column_nets [expr {$c + 1}] top]] : {}}]
    # Cm's top plate r takes the place nearest the column, behind one more vss track, so that
    # its plate wires cross no x or j track
    if {"r" in $top && "vss" in $top} {set top [concat [lsearch -all -inline -not $top r] r vss]}
    # A vss track leads the top-plate tracks. Without it the Co bottom plates (j) of this column
    # couple sideways on m3 to the first track across the channel (d, about 1 fF).
    if {[llength $top] && [lindex $top 0] ne "vss"} {set top [concat vss $top]}
    set edge [expr {$cx + $m3x2 + 0.5}]
    set k 0
    set xs {}
    foreach n $bottom {
        dict set bx $c $n [expr {$edge + 0.2 + $k * $pitch2a}]
        lappend array_tracks [list m2 $n [dict get $bx $c $n] $c]
        lappend xs [dict get $bx $c $n]
        incr k
    }
    lappend track_groups [list $c bottom $bottom $xs]
    set edge [expr {$edge + [llength $bottom] * $pitch2a + 0.3}]
    set k 0
    set xs {}
    foreach n $top {
        dict set tx [expr {$c + 1}] $n [expr {$edge + 0.2 + $k * $pitch3}]
        lappend array_tracks [list m3 $n [dict get $tx [expr {$c + 1}] $n] $c]
        lappend xs [dict get $tx [expr {$c + 1}] $n]
        incr k
    }
    lappend track_groups [list $c top $top $xs]
    if {[llength $top]} {set edge [expr {$edge + [llength $top] * $pitch3}]}
    set cx [expr {$edge + 1.34 + 0.1 - $capx1}]
}

# row heights, bottom up. Where a Cm unit sits next to a Co unit, the gap between the rows is
# widened for a vss strip on m3 and m4, because the m3 must keep 1.2 um from either bottom
# plate. A bare gap couples about 1 fF from out to j, which is in parallel with CB in phase 1.
set strip_room 1.4
proc strip_columns {r} {
    global columns rows
    set found {}
    for {set c 0} {$r + 1 < $rows && $c < $columns} {incr c} {
        if {[lsort [list [kind_at $r $c] [kind_at [expr {$r + 1}] $c]]] eq {m o}} {lappend found $c}
    }
    return $found
}
set row_y {}
set y $ay0
for {set r 0} {$r < $rows} {incr r} {
    lappend row_y $y
    set y [expr {$y + $row_pitch + ([llength [strip_columns $r]] ? $strip_room : 0)}]
}

set units_placed 0
for {set r 0} {$r < $rows} {incr r} {
    set cy [lindex $row_y $r]
    for {set c 0} {$c < $columns} {incr c} {
        set x [dict get $column_x $c]
        set kind [kind_at $r $c]
        lassign [dict get $kinds $kind] top bottom
        place $ucell $x $cy
        incr units_placed
        hwire m3 $cy [expr {$x + $m3x2 - 0.2}] [expr {[dict get $bx $c $bottom] + 0.3}] 0.5
        via 2 [dict get $bx $c $bottom] $cy
        dict lappend reach_y m2,[dict get $bx $c $bottom] $cy
        if {$kind eq "d"} {
            # dummy top plate tied to its own bottom-plate contact
            rect m4 [expr {$x + $tpx2 - 0.2}] [expr {$cy - 1.0}] [expr {$x + $m3x2 - 0.1}] [expr {$cy + 1.0}]
        } else {
            set xt [dict get $tx $c $top]
            hwire m4 $cy [expr {$xt - 0.2}] [expr {$x + $tpx1 + 0.2}] 0.5
            via 3 $xt $cy
            dict lappend reach_y m3,$xt $cy
        }
    }
}

# vss strips between the rows of a Cm and a Co unit
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {[lindex $row_y $r] + $m3y2 + ($row_pitch + $strip_room - $m3y2 + $m3y1) / 2.0}]
    foreach c [strip_columns $r] {
        set xs [dict get $tx $c vss]
        set x2 [expr {[dict get $column_x $c] + $m3x2}]
        hwire m3 $y [expr {$xs - 0.2}] $x2 0.4
        hwire m4 $y [expr {$xs - 0.2}] $x2 0.6
        via 3 $xs $y
    }
}

# m4 vss strips in the plain row gap where a top plate on x or j faces another signal's top
# plate, or an x plate faces another signal's bottom plate. Facing top plates of C1 (j) and
# Ca (d) couple about 0.4 fF a gap, and a Co plate under a C1 unit 0.02 fF to s1.
proc signal {n} {
    global shielded
    return [expr {$n ni [concat $shielded vss]}]
}
proc facing {near far} {
    global kinds shielded
    lassign [dict get $kinds $near] top
    lassign [dict get $kinds $far] far_top far_bottom
    if {$top ni $shielded} {return 0}
    return [expr {[signal $far_top] || ($top eq "x" && [signal $far_bottom])}]
}
for {set r 0} {$r + 1 < $rows} {incr r} {
    set y [expr {([lindex $row_y $r] + $m3y2 + [lindex $row_y [expr {$r + 1}]] + $m3y1) / 2.0}]
    for {set c 0} {$c < $columns} {incr c} {
        if {$c in [strip_columns $r]} continue
        if {![facing [kind_at $r $c] [kind_at [expr {$r + 1}] $c]] &&
            ![facing [kind_at [expr {$r + 1}] $c] [kind_at $r $c]]} continue
        set xs [dict get $tx $c vss]
        hwire m4 $y [expr {$xs - 0.2}] [expr {[dict get $column_x $c] + $m3x2}] 0.5
        via 3 $xs $y
    }
}
set array_top [expr {[lindex $row_y end] + $m3y2}]

# vertical tracks from the bus up to their last unit, m3 shields as high as their neighbours
foreach t $array_tracks {
    lassign $t layer n x c
    if {[dict exists $reach_y $layer,$x]} {
        dict set track_top $layer,$x [expr {[tcl::mathfunc::max {*}[dict get $reach_y $layer,$x]] + 0.3}]
        dict lappend channel_top $layer,$c [dict get $track_top $layer,$x]
    }
}
foreach t $array_tracks {
    lassign $t layer n x c
    if {![dict exists $track_top $layer,$x]} {
        dict set track_top $layer,$x [tcl::mathfunc::max {*}[dict get $channel_top $layer,$c]]
    }
    set ys [bus_rows $n]
    set ylow [tcl::mathfunc::min {*}$ys]
    set yhigh [dict get $track_top $layer,$x]
    if {$layer eq "m3" && $n ni [concat $shielded vss]} {
        rect m3 [expr {$x - 0.2}] [expr {$band_hop - 0.2}] [expr {$x + 0.2}] $yhigh
        via 2 $x $band_hop
        set layer m2
        set yhigh [expr {$band_hop + 0.2}]
    }
    rect $layer [expr {$x - 0.2}] [expr {$ylow - 0.3}] [expr {$x + 0.2}] $yhigh
    foreach y $ys {
        if {$layer eq "m2"} {
            via 2 $x $y
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        via 3 $x $y
        dict lappend bus_reach $n $x
    }
}

# m3 vss covers over every other track where it passes under the x and j rows, each run of
# such tracks covered from the vss before it to the vss after it. The m2 of those vss tracks
# keeps the outer m2 edges of the run from fringing past the cover onto the rows.
proc band_guard {x} {
    global band_bottom band_top
    vwire m2 $x $band_bottom $band_top 0.4
    via 2 $x [expr {$band_top - 0.3}]
}
foreach group $track_groups {
    lassign $group c side nets xs
    set pitch [expr {$side eq "bottom" ? $pitch2a : $pitch3}]
    set start -1
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set n [lindex $nets $k]
        if {[signal $n]} {
            if {$start < 0} {set start $k}
            continue
        }
        if {$start < 0} continue
        if {$n ne "vss"} {error "no vss after [lrange $nets $start [expr {$k - 1}]]"}
        if {$start > 0 && [lindex $nets [expr {$start - 1}]] eq "vss"} {
            set x1 [lindex $xs [expr {$start - 1}]]
        } else {
            set x1 [expr {[lindex $xs $start] - $pitch}]
        }
        set x2 [lindex $xs $k]
        rect m3 [expr {$x1 - 0.2}] $band_bottom [expr {$x2 + 0.2}] $band_top
        band_guard $x1
        if {$side eq "top"} {band_guard $x2}
        set start -1
    }
    if {$start >= 0} {error "no vss after [lrange $nets $start end]"}
}

# m4 vss walls beside every channel that holds x or j, one at the right edge of the column and
# one over the first top-plate track. They stop the m4 fringe of the bottom-plate contacts and
# of the top-plate wire ends, which otherwise reaches m3 and m2 of other nets 2 to 5 um away.
set walled [dict create]
foreach group $track_groups {
    lassign $group c side nets xs
    if {![llength [lmap n $nets {if {$n ni $shielded} continue; set n}]]} continue
    dict set walled $c 1
    if {$side eq "top"} {
        vwire m4 [lindex $xs 0] [lindex $bus_y 0] [tcl::mathfunc::max {*}[dict get $channel_top m3,$c]] 0.4
    }
}
foreach c [dict keys $walled] {
    vwire m4 [expr {[dict get $column_x $c] + $m3x2 + 0.5}] [lindex $bus_y 0] $array_top 0.4
}

# m3 vss blocks over a j bottom-plate track and its two shields, at each row of another signal.
# The plate edge and the contact of such a unit (out of Cm) otherwise fringe onto the track.
foreach group $track_groups {
    lassign $group c side nets xs
    if {$side ne "bottom"} continue
    foreach k [lsearch -all $nets j] {
        set left [lindex $xs [expr {$k - 1}]]
        set right [lindex $xs [expr {$k + 1}]]
        for {set r 0} {$r < $rows} {incr r} {
            if {![signal [lindex [dict get $kinds [kind_at $r $c]] 1]]} continue
            set cy [lindex $row_y $r]
            rect m3 [expr {$left - 0.19}] [expr {$cy + $m3y1}] [expr {$right + 0.19}] [expr {$cy + $m3y2}]
            via 2 $left $cy
            via 2 $right $cy
        }
    }
}



# bus rows, each net's rows from its first to its last track
set k 0
foreach n $bus_order y $bus_y {
    set xs [dict get $bus_reach $n]
    hwire m4 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $width4
    if {[lsearch $bus_order $n] == $k} {dict set bus_left $n [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]}
    incr k
}


# ports at the left end of each net's first bus row
set index 1
foreach n {j x d r out s1 vss} {
    set y [lindex [bus_rows $n] 0]
    set x [dict get $bus_left $n]
    setbox $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    label $n c metal4
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "cap_array %.2f x %.2f um, %d capacitor units" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]] $units_placed]
gds write build/layout/cap_array.gds
quit -noprompt
