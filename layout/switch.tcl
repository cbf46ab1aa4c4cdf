# switch cell body, sourced by each layout/sw_*.tcl after it sets cell, nfet and pfet ({w nf})
# nfet left and pfet right with their diffusion bottoms level and gates contacted from the top,
# b on an m1 track and a on an m2 track below them, en and enb on m2 above, taps at the bottom.
# Drain columns (odd) are a and source columns (even) are b, so with two fingers a is the
# shared middle diffusion, as the schematic notes.

file mkdir build/layout

units internal
snap internal
drc off
cellname create $cell
load $cell

source layout/geometry.tcl

proc measure {device layers} {
    global cell
    load $device
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load $cell
    return [lmap v $bbox {u $v}]
}
proc cellbox {device} {
    global cell
    load $device
    select top cell
    set bbox [box values]
    select clear
    load $cell
    return [lmap v $bbox {u $v}]
}

# via1 with its wider m1 along a vertical stub and its wider m2 along a track, so stubs
# on neighbouring columns of an L = 0.15 um device keep their m1 spacing
proc stub_via {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    setbox [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint m2
}

# one device as nf copies of a one-finger cell at the contact pitch, neighbours sharing a
# diffusion column, with its contact columns and gates in its own frame. The kit's generator
# puts the gate contacts of L = 0.15 um fingers alternately top and bottom, in the way of the
# columns, so its fingers are drawn with no gate contact and the gates are joined above.
proc device {model l spec} {
    lassign $spec w nf
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w [expr {double($w) / $nf}] l $l nf 1 guard 0 topc 0 botc 0 viasrc $::metal_cover viadrn $::metal_cover]
    set diff [expr {[string index $model 0] eq "n" ? "ndiff,ndiffc" : "pdiff,pdiffc"}]
    lassign [measure $name $diff] dl db dr dt
    set pitch [expr {$dr - $dl - 0.29}]
    set cx {}
    for {set k 0} {$k <= $nf} {incr k} {lappend cx [expr {$dl + 0.145 + $k * $pitch}]}
    set gx [lmap x [lrange $cx 0 end-1] {expr {$x + $pitch / 2.0}}]
    lassign [cellbox $name] bx1 by1 bx2 by2
    set shift [expr {($nf - 1) * $pitch}]
    return [dict create name $name box [list $bx1 $by1 [expr {$bx2 + $shift}] $by2] \
        left $dl right [expr {$dr + $shift}] bottom $db top $dt l $l nf $nf pitch $pitch cx $cx gx $gx]
}

# The pfet is drawn here rather than by the generator, in the generator's geometry unless the
# cell sets shield. Then the contacts of a sit 0.11 um from the gate instead of 0.06, which
# leaves room for a vdd li shield over each gate, while the diffusions of b keep the size that
# the schematic gives them, since b is x in s_ug and its junctions set the leakage on x.
# Unshielded, the li columns of a and b couple across the gate by 0.04 fF per micron of width.
proc shielded_pfet {l spec} {
    lassign $spec w nf
    set wf [expr {double($w) / $nf}]
    set space [expr {$::shield ? {0.06 0.11} : {0.06 0.06}}]
    set x [expr {0.06 + 0.085}]
    set cx [list $x]
    set gx {}
    set sx {}
    for {set k 0} {$k < $nf} {incr k} {
        set left [expr {$x + 0.085 + [lindex $space [expr {$k % 2}]]}]
        lappend gx [expr {$left + $l / 2.0}]
        set x [expr {$left + $l + [lindex $space [expr {($k + 1) % 2}]] + 0.085}]
        lappend sx [expr {([lindex $cx end] + $x) / 2.0}]
        lappend cx $x
    }
    set right [expr {$x + 0.085 + 0.06}]
    return [dict create name "" box [list -0.18 [expr {-$wf - 0.18}] [expr {$right + 0.18}] 0.18] \
        left 0 right $right bottom [expr {-$wf}] top 0 l $l nf $nf pitch 0 cx $cx gx $gx sx $sx]
}
proc draw_pfet {d ox oy} {
    set l [dict get $d l]
    set bottom [expr {$oy + [dict get $d bottom]}]
    set top [expr {$oy + [dict get $d top]}]
    rect pdiff $ox $bottom [expr {$ox + [dict get $d right]}] $top
    foreach g [dict get $d gx] {
        set x [expr {$ox + $g}]
        rect pmoslvt [expr {$x - $l / 2.0}] $bottom [expr {$x + $l / 2.0}] $top
        rect poly [expr {$x - $l / 2.0}] [expr {$bottom - 0.13}] [expr {$x + $l / 2.0}] $bottom
        rect poly [expr {$x - $l / 2.0}] $top [expr {$x + $l / 2.0}] [expr {$top + 0.13}]
    }
    set k 0
    foreach c [dict get $d cx] {
        set x [expr {$ox + $c}]
        set up [expr {$::low_coupling && $k % 2}]
        incr k
        rect pdiffc [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
        if {$up} {
            setbox [expr {$x - 0.085}] [expr {$top - 0.27}] [expr {$x + 0.085}] [expr {$top - 0.1}]
        } elseif {$::low_coupling} {
            setbox [expr {$x - 0.085}] [expr {$bottom + 0.1}] [expr {$x + 0.085}] [expr {$bottom + 0.27}]
        } else {
            setbox [expr {$x - 0.085}] [expr {$bottom + 0.1}] [expr {$x + 0.085}] [expr {$top - 0.1}]
        }
        sky130::mcon_draw vert
    }
}

# A cell that sets low_coupling (s_ug, out to x) keeps m1 off its contact columns but for one
# landing each, and routes a up over the gate lines, so no wire of a crosses or runs beside one
# of b. Its li columns carry the current alone.
if {![info exists low_coupling]} {set low_coupling 0}
if {![info exists shield]} {set shield 0}
set metal_cover [expr {$low_coupling ? 0 : 100}]

# top of the gate poly bar over the diffusion tops, which keeps its contact 0.235 um off the pdiff
set bar 0.56
set n [device nfet_01v8_lvt 0.15 $nfet]
set p [shielded_pfet 0.35 $pfet]


# placement, diffusion bottoms at y = 0 so the source and drain stubs down to a and b stay
# short; run side by side along the taller pfet, they coupled a to b by 0.1 fF per micron
set nx [expr {0.6 - [dict get $n left]}]
set ny [expr {-[dict get $n bottom]}]
set well_left [expr {$nx + [dict get $n right] + 0.6}]
set px [expr {$well_left - [lindex [dict get $p box] 0]}]
set py [expr {-[dict get $p bottom]}]
set well_right [expr {$px + [lindex [dict get $p box] 2] + 0.6}]
set width [expr {$well_right}]

for {set k 0} {$k < [dict get $n nf]} {incr k} {
    box values 0 0 0 0
    getcell [dict get $n name] 0 child 0 0 parent [i [expr {$nx + $k * [dict get $n pitch]}]] [i $ny]
}
draw_pfet $p $px $py
if {$low_coupling} {
    set k 0
    foreach c [dict get $n cx] {
        set x [expr {$nx + $c}]
        if {$k % 2} {
            set y [expr {$ny + [dict get $n top]}]
            setbox [expr {$x - 0.085}] [expr {$y - 0.27}] [expr {$x + 0.085}] [expr {$y - 0.1}]
        } else {
            set y [expr {$ny + [dict get $n bottom]}]
            setbox [expr {$x - 0.085}] [expr {$y + 0.1}] [expr {$x + 0.085}] [expr {$y + 0.27}]
        }
        sky130::mcon_draw vert
        incr k
    }
}


# tracks
set low [expr {min($ny + [dict get $n bottom], $py + [dict get $p bottom])}]
set y_b [expr {$low - 0.55}]
set y_shield [expr {$y_b - 0.6}]
set y_a [expr {$y_b - 1.2}]
# en runs just above the nfet and ends at its gate, enb above the pfet. An en stub up the
# height of the pfet coupled its gate to the nearest pfet column by 0.1 fF and upset the
# charge balance of a switch and its dummy.
set y_en [expr {$ny + [dict get $n top] + $bar + 0.55}]
set y_enb [expr {max($py + [dict get $p top] + $bar + 0.55, $y_en + 0.6)}]
# gate contacts at the middle of each poly bar, or with a routed up over the first column
proc contact_x {d ox} {
    set gx [dict get $d gx]
    if {$::low_coupling} {return [expr {$ox + [lindex [dict get $d cx] 0]}]}
    return [expr {$ox + ([lindex $gx 0] + [lindex $gx end]) / 2.0}]
}
set x_en [expr {[contact_x $n $nx] + 0.2}]
set x_enb [expr {[contact_x $p $px] + 0.2}]
hwire m2 $y_en 0 $x_en 0.3
hwire m2 $y_enb 0 $x_enb 0.3
hwire m1 $y_b 0 $width 0.3
if {$low_coupling} {
    set y_a [expr {$y_enb + 0.6}]
} else {
    hwire m1 $y_shield 0 $width 0.3
}
hwire m2 $y_a 0 $width 0.3


# source and drain columns: b on m1 to its track just below, a on m2 over the b track and a vss
# track to its own, so no two stubs of a and b run side by side on one layer
foreach d [list $n $p] ox [list $nx $px] oy [list $ny $py] {
    set k 0
    foreach cx [dict get $d cx] {
        set x [expr {$ox + $cx}]
        set y [expr {$oy + [dict get $d bottom] + 0.2}]
        if {$low_coupling && $k % 2} {
            vwire m1 $x [expr {$oy + [dict get $d top] - 0.2}] [expr {$y_a + 0.18}] 0.26
            stub_via $x $y_a
        } elseif {$k % 2} {
            stub_via $x $y
            vwire m2 $x [expr {$y_a - 0.15}] $y 0.26
        } else {
            vwire m1 $x [expr {$y_b - 0.15}] $y 0.26
        }
        incr k
    }
}

# gates joined by a poly bar above the diffusion with one contact, up to en (nfet) and enb (pfet)
foreach d [list $n $p] ox [list $nx $px] oy [list $ny $py] y [list $y_en $y_enb] {
    set gx [dict get $d gx]
    set x1 [expr {$ox + [lindex $gx 0]}]
    set x2 [expr {$ox + [lindex $gx end]}]
    set reach [expr {max([dict get $d l] / 2.0, 0.25)}]
    set top [expr {$oy + [dict get $d top]}]
    set x [contact_x $d $ox]
    rect poly [expr {min($x1 - $reach, $x - 0.25)}] [expr {$top + 0.1}] [expr {$x2 + $reach}] [expr {$top + $bar}]
    set yc [expr {$top + $bar - 0.23}]
    setbox [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    paint polycont
    rect li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
    setbox [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    sky130::mcon_draw horz
    vwire m1 $x [expr {$yc - 0.115}] [expr {$y + 0.18}] 0.26
    stub_via $x $y
}


# taps: substrate under the nfet on vss, well under the pfet on vdd
set y_tap [expr {$y_shield - 1.4}]
proc tap {kind x1 x2 y} {
    lassign [expr {$kind eq "vss" ? {psd psc} : {nsd nsc}}] tap tapc
    rect $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    setbox [expr {($x1 + $x2) / 2.0}] $y [expr {($x1 + $x2) / 2.0}] $y
    sky130::draw_contact [expr {$x2 - $x1 - 0.77}] 0 0 0.08 0.17 $tap $tapc li horz
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    setbox [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    sky130::mcon_draw horz
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}
set sub_right [expr {$nx + [dict get $n right] + 0.1}]
tap vss 0 $sub_right $y_tap
tap vdd [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] $y_tap

# vss track between a and b, down to the substrate tap at its left end
if {!$low_coupling} {vwire m1 0.3 [expr {$y_tap - 0.2}] $y_shield 0.26}

# A dummy that sets trim takes back the gate coupling on x: an m1 finger from b, up between
# the devices and clear of en, ends in a tab of that length under enb, the gate that falls as x
# freezes. The schematic sizes of a switch and its dummy balance only their channel charge.
if {[info exists trim]} {
    set x_finger [expr {$nx + [lindex [dict get $n cx] end] + 0.4}]
    vwire m1 $x_finger [expr {$y_b - 0.15}] [expr {$y_enb + 0.15}] 0.26
    set x_tab [expr {$x_finger + 0.13}]
    rect m1 [expr {$x_tab - $trim}] [expr {$y_enb - 0.15}] $x_tab [expr {$y_enb + 0.15}]
    if {$x_tab - $trim < 0.169 || $x_tab > [contact_x $p $px] - 0.27} {error "trim tab of $trim um does not fit"}
}

# vdd li shields between the contact columns of the pfet, down to the well tap
if {!$shield} {dict set p sx {}}
foreach s [dict get $p sx] {
    set x [expr {$px + $s}]
    rect li [expr {$x - 0.085}] [expr {$y_tap - 0.085}] [expr {$x + 0.085}] [expr {$py + [dict get $p top]}]
}
set well_top [expr {$py + [lindex [dict get $p box] 3]}]
rect nwell $well_left [expr {$y_tap - 0.5}] $well_right $well_top


# ports, in the order of the symbol
set ports [list \
    a metal2 0 [expr {$y_a - 0.15}] 0.4 [expr {$y_a + 0.15}] \
    b metal1 [expr {$width - 0.4}] [expr {$y_b - 0.15}] $width [expr {$y_b + 0.15}] \
    en metal2 0 [expr {$y_en - 0.15}] 0.4 [expr {$y_en + 0.15}] \
    enb metal2 0 [expr {$y_enb - 0.15}] 0.4 [expr {$y_enb + 0.15}] \
    vdd metal1 [expr {$well_right - 0.9}] [expr {$y_tap - 0.2}] [expr {$well_right - 0.5}] [expr {$y_tap + 0.2}] \
    vss metal1 0.1 [expr {$y_tap - 0.2}] 0.5 [expr {$y_tap + 0.2}]]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "$cell %.2f x %.2f um" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]]]
gds write build/layout/$cell.gds
quit -noprompt
