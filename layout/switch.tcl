# switch cell body, sourced by each layout/sw_*.tcl after it sets cell, nfet and pfet ({w nf})
# nfet left and pfet right with their diffusion tops level, gates contacted from the top,
# a and b on m2 below the devices, en and enb on m2 above, substrate and well taps at the bottom.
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

# m1 over the bottom part of each contact column only, which keeps the coupling between a and b low
set metal_cover +30

# top of the gate poly bar over the diffusion tops, which keeps its contact 0.235 um off the pdiff
set bar 0.56
set n [device nfet_01v8_lvt 0.15 $nfet]
set p [device pfet_01v8_lvt 0.35 $pfet]


# placement, diffusion tops at y = 0
set nx [expr {0.6 - [dict get $n left]}]
set ny [expr {-[dict get $n top]}]
set well_left [expr {$nx + [dict get $n right] + 0.6}]
set px [expr {$well_left - [lindex [dict get $p box] 0]}]
set py [expr {-[dict get $p top]}]
set well_right [expr {$px + [lindex [dict get $p box] 2] + 0.6}]
set width [expr {$well_right}]

foreach d [list $n $p] ox [list $nx $px] oy [list $ny $py] {
    for {set k 0} {$k < [dict get $d nf]} {incr k} {
        box values 0 0 0 0
        getcell [dict get $d name] 0 child 0 0 parent [i [expr {$ox + $k * [dict get $d pitch]}]] [i $oy]
    }
}


# tracks
set low [expr {min($ny + [dict get $n bottom], $py + [dict get $p bottom])}]
set y_b [expr {$low - 0.55}]
set y_a [expr {$y_b - 0.6}]
set y_en [expr {$bar + 0.55}]
set y_enb [expr {$y_en + 0.6}]
foreach y [list $y_a $y_b $y_en $y_enb] {
    hwire m2 $y 0 $width 0.3
}


# source and drain columns down to a and b
foreach d [list $n $p] ox [list $nx $px] oy [list $ny $py] {
    set k 0
    foreach cx [dict get $d cx] {
        set x [expr {$ox + $cx}]
        set y [expr {$k % 2 ? $y_a : $y_b}]
        vwire m1 $x [expr {$y - 0.18}] [expr {$oy + [dict get $d bottom] + 0.2}] 0.26
        stub_via $x $y
        incr k
    }
}

# gates joined by a poly bar above the diffusion, one contact at its middle, up to en (nfet) and enb (pfet).
# The kit's generator alternates the contacts of L = 0.15 um fingers top and bottom, so it draws none here.
foreach d [list $n $p] ox [list $nx $px] oy [list $ny $py] y [list $y_en $y_enb] {
    set gx [dict get $d gx]
    set x1 [expr {$ox + [lindex $gx 0]}]
    set x2 [expr {$ox + [lindex $gx end]}]
    set reach [expr {max([dict get $d l] / 2.0, 0.25)}]
    set top [expr {$oy + [dict get $d top]}]
    rect poly [expr {$x1 - $reach}] [expr {$top + 0.1}] [expr {$x2 + $reach}] [expr {$top + $bar}]
    set x [expr {($x1 + $x2) / 2.0}]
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
set y_tap [expr {$y_a - 0.8}]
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
set well_top [expr {$py + [lindex [dict get $p box] 3]}]
rect nwell $well_left [expr {$y_tap - 0.5}] $well_right $well_top


# ports, in the order of the symbol
set ports [list \
    a metal2 0 [expr {$y_a - 0.15}] 0.4 [expr {$y_a + 0.15}] \
    b metal2 [expr {$width - 0.4}] [expr {$y_b - 0.15}] $width [expr {$y_b + 0.15}] \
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
