# pd and set shunts, eight res_high_po units in one row with a dummy at each end
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/shunts.tcl

# units left to right, common centroid (abba abba); each unit lists its top and bottom nets
set units {
    {vss vss}
    {pd pda}
    {set seta}
    {setb seta}
    {pdb pda}
    {pdb pdc}
    {setb setc}
    {vss setc}
    {vss pdc}
    {vss vss}
}
set w 4
set l 29.5

file mkdir build/layout

units internal
snap internal
drc off
cellname create shunts
load shunts

source layout/geometry.tcl

proc measure {device layers} {
    load $device
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load shunts
    return [lmap v $bbox {u $v}]
}

# the kit's generator draws the row with its own unit spacing
set row [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $w l $l nx [llength $units] guard 0]
lassign [measure $row xpolycontact] hx1 hy1 hx2 hy2
set pitch [expr {($hx2 - $hx1 - $w) / ([llength $units] - 1)}]
set head [expr {$hy2 - [lindex [measure $row xhrpoly] 3]}]
set ox [expr {2.0 - $hx1}]
set oy [expr {3.0 - $hy1}]
box values 0 0 0 0
getcell $row 0 child 0 0 parent [i $ox] [i $oy]

set bottom 3.0
set top [expr {$hy2 - $hy1 + 3.0}]
set right [expr {2.0 + $hx2 - $hx1 + 2.0}]
set centres {}
for {set k 0} {$k < [llength $units]} {incr k} {
    lappend centres [expr {2.0 + $w / 2.0 + $k * $pitch}]
}
# head middles, where every joint lands
set y_top [expr {$top - $head / 2.0}]
set y_bottom [expr {$bottom + $head / 2.0}]


# neighbours on one net joined across the gap on m1
foreach end {0 1} y [list $y_top $y_bottom] {
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        set net [lindex $units $k $end]
        if {$net ne [lindex $units [expr {$k + 1}] $end]} continue
        hwire m1 $y [lindex $centres $k] [lindex $centres [expr {$k + 1}]] 0.8
    }
}

# units further apart joined by m2 tracks above the top heads and below the bottom heads
proc joint {x y_head y_track} {
    vwire m1 $x $y_head [expr {$y_track + ($y_track > $y_head ? 0.18 : -0.18)}] 0.4
    setbox [expr {$x - 0.13}] [expr {$y_track - 0.13}] [expr {$x + 0.13}] [expr {$y_track + 0.13}]
    sky130::via1_draw
}
set y_setb [expr {$top + 0.6}]
set y_vss_top [expr {$top + 1.4}]
set y_pda [expr {$bottom - 0.6}]
foreach {net end y} [list setb 0 $y_setb pda 1 $y_pda pdc 1 $y_pda] {
    set xs {}
    for {set k 0} {$k < [llength $units]} {incr k} {
        if {[lindex $units $k $end] eq $net} {lappend xs [lindex $centres $k]}
    }
    foreach x $xs {joint $x [expr {$end ? $y_bottom : $y_top}] $y}
    hwire m2 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
}


# vss: straps at both ends, the dummies' heads, the last units and a substrate tap under the row
set y_tap [expr {$y_pda - 1.2}]
set x_left 0.6
set x_right [expr {$right - 0.6}]
foreach x [list $x_left $x_right] {
    vwire m1 $x [expr {$y_tap - 0.2}] [expr {$y_vss_top + 0.2}] 0.6
}
foreach y [list $y_top $y_bottom] {
    hwire m1 $y $x_left [lindex $centres 0] 0.8
    hwire m1 $y [lindex $centres end] $x_right 0.8
}
joint [lindex $centres 7] $y_top $y_vss_top
hwire m2 $y_vss_top [expr {[lindex $centres 7] - 0.3}] [expr {$x_right + 0.3}] 0.4
setbox [expr {$x_right - 0.13}] [expr {$y_vss_top - 0.13}] [expr {$x_right + 0.13}] [expr {$y_vss_top + 0.13}]
sky130::via1_draw

rect psd 0 [expr {$y_tap - 0.085}] $right [expr {$y_tap + 0.085}]
setbox [expr {$right / 2.0}] $y_tap [expr {$right / 2.0}] $y_tap
sky130::draw_contact [expr {$right - 0.77}] 0 0 0.08 0.17 psd psc li horz
rect li 0 [expr {$y_tap - 0.085}] $right [expr {$y_tap + 0.085}]
setbox 0.3 [expr {$y_tap - 0.085}] [expr {$right - 0.3}] [expr {$y_tap + 0.085}]
sky130::mcon_draw horz
rect m1 0.1 [expr {$y_tap - 0.2}] [expr {$right - 0.1}] [expr {$y_tap + 0.2}]


# ports, in the order of the symbol
set ports [list \
    pd metal1 [expr {[lindex $centres 1] - 0.2}] [expr {$y_top - 0.2}] [expr {[lindex $centres 1] + 0.2}] [expr {$y_top + 0.2}] \
    set metal1 [expr {[lindex $centres 2] - 0.2}] [expr {$y_top - 0.2}] [expr {[lindex $centres 2] + 0.2}] [expr {$y_top + 0.2}] \
    vss metal1 0.3 [expr {$y_tap - 0.2}] 0.9 [expr {$y_tap + 0.2}]]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "shunts %.2f x %.2f um" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]]]
gds write build/layout/shunts.gds
quit -noprompt
