# majlo test ladder, 260 res_high_po units of one geometry in rows with the enable switch below
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ladder.tcl

# unit of tools/mkladder.py, and the array
set w 12.5
set l 8
set columns 19
set rows 16
set row_gap 4.4
set x0 14.0
set y0 9.0

# The string snakes through rows of 17 units between a dummy column at each side. Rows 6 to 9
# hold the groups: each row is one string of every group in series, units 82 to 85, mirrored in
# every other row, so the four groups share one centroid and the step units sit in the middle
# with their neighbours outside them. That centroid lies within 6 um of the window span's own,
# so a linear gradient across the array leaves the window ratios alone.
set block_rows {6 7 8 9}
set track_pitch 0.8
# joints between heads are a little taller than the heads' m1, so a stub leaves a joint clear of both heads
set joint 2.3
set ports {vref vss en enb t_set t_pdlo t_pdhi t_ref t_lo t_hi}
set taps {25 t_ref 151 t_lo 155 t_hi}

file mkdir build/layout

units internal
snap internal
drc off
cellname create ladder
load ladder

source layout/geometry.tcl

proc measure {cell layers} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load ladder
    return [lmap v $bbox {u $v}]
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [i $x] [i $y]]
}
proc stack {x y top} {
    for {set n 1} {$n <= $top} {incr n} {via $n $x $y}
}


# rows of bars, one generator cell each
set bars [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $w l $l nx $columns guard 0]
lassign [measure $bars xpolycontact] hx1 hy1 hx2 hy2
set pitch [expr {($hx2 - $hx1 - $w) / ($columns - 1)}]
set head [expr {$hy2 - [lindex [measure $bars xhrpoly] 3]}]
set height [expr {$hy2 - $hy1}]
set row_pitch [expr {$height + $row_gap}]

proc xc {c} {
    global x0 w pitch
    return [expr {$x0 + $w / 2.0 + $c * $pitch}]
}
proc yb {r} {
    global y0 row_pitch
    return [expr {$y0 + ($r - 1) * $row_pitch}]
}
# head middle of row r at its top (1) or bottom (0) end
proc yh {r end} {
    global height head
    return [expr {[yb $r] + ($end ? $height - $head / 2.0 : $head / 2.0)}]
}
# track k of the gap under row r, counted down from the row
proc yt {r k} {
    global track_pitch
    return [expr {[yb $r] - 0.6 - $k * $track_pitch}]
}
for {set r 1} {$r <= $rows} {incr r} {
    place $bars [expr {[xc 0] - $hx1 - $w / 2.0}] [expr {[yb $r] - $hy1}]
}
set right [expr {[xc [expr {$columns - 1}]] + $w / 2.0}]


# single units: row, first column, direction and count, from the foot
set runs {
    {1 1 1 17} {2 17 -1 17} {3 1 1 17} {4 17 -1 17} {5 1 1 13}
    {10 17 -1 17} {11 1 1 17} {12 17 -1 17} {13 1 1 17} {14 17 -1 17} {15 1 1 17} {16 17 -1 13}
}
set unit 0
set ends {}
foreach run $runs {
    lassign $run r c0 dir count
    for {set j 0} {$j < $count} {incr j} {
        incr unit
        set c [expr {$c0 + $dir * $j}]
        # even positions run upwards, so every run enters at the bottom and leaves at the top
        set top [expr {$j % 2 == 0}]
        dict set ends $unit [list $r $c $top]
        if {$j < $count - 1} {
            hwire m1 [yh $r $top] [xc $c] [xc [expr {$c + $dir}]] $joint
        }
    }
    if {$unit == 81} {set unit 85}
}

# turns between rows, the top of one run to the bottom of the next
foreach {a b} {17 18 34 35 51 52 68 69 102 103 119 120 136 137 153 154 170 171 187 188} {
    lassign [dict get $ends $a] r c
    vwire m1 [xc $c] [yh $r 1] [yh [expr {$r + 1}] 0] 1.6
}


# groups: bottom joints 4-5, 8-9 and 12-13 are the tap nets, the row ends n81 and n85
set block_nets {n81 t_pdlo t_set t_pdhi n85}
foreach r $block_rows {
    for {set c 1} {$c < 16} {incr c} {
        hwire m1 [yh $r [expr {$c % 2}]] [xc $c] [xc [expr {$c + 1}]] $joint
    }
    set order [expr {$r % 2 ? [lreverse $block_nets] : $block_nets}]
    set points [list [xc 1] [expr {([xc 4] + [xc 5]) / 2.0}] [expr {([xc 8] + [xc 9]) / 2.0}] \
        [expr {([xc 12] + [xc 13]) / 2.0}] [xc 16]]
    foreach net $order x $points {
        set k [lsearch $block_nets $net]
        vwire m1 $x [yh $r 0] [expr {[yt $r $k] - 0.2}] 0.4
        via 1 $x [yt $r $k]
        dict lappend stubs "$r $net" $x
    }
}

# the block nets joined across the four rows on m3 over the right dummy column
set channel [dict create]
foreach net $ports k {0 1 2 3 4 5 6 7 8 9} {dict set channel $net [expr {0.8 + 1.2 * $k}]}
set block_x [dict create]
foreach net $block_nets k {0 1 2 3 4} {dict set block_x $net [expr {[xc 17] - 4.0 + 1.6 * $k}]}
foreach net $block_nets {
    set k [lsearch $block_nets $net]
    set x [dict get $block_x $net]
    foreach r $block_rows {
        set x1 [lindex [dict get $stubs "$r $net"] 0]
        if {$r == 6 && $net in {t_pdlo t_set t_pdhi}} {set x1 [expr {[dict get $channel $net] - 0.1}]}
        hwire m2 [yt $r $k] [expr {$x1 - 0.2}] [expr {$x + 0.2}] 0.4
        via 2 $x [yt $r $k]
    }
    set y_last [expr {$net eq "n85" ? [yt 10 0] : [yt 9 $k]}]
    vwire m3 $x [expr {[yt 6 $k] - 0.3}] [expr {$y_last + 0.3}] 0.6
}

# unit 81 up to n81, n85 up to unit 86
lassign [dict get $ends 81] r c
vwire m1 [xc $c] [yh $r 1] [expr {[yt 6 0] + 0.2}] 0.4
via 1 [xc $c] [yt 6 0]
lassign [dict get $ends 86] r c
vwire m1 [xc $c] [yh $r 0] [expr {[yt 10 0] - 0.2}] 0.4
via 1 [xc $c] [yt 10 0]
via 2 [dict get $block_x n85] [yt 10 0]
hwire m2 [yt 10 0] [expr {[xc $c] - 0.2}] [expr {[dict get $block_x n85] + 0.2}] 0.4


# taps and vref out to the channel on m2 tracks, each in the gap beside its unit's end
set outs [dict create t_set [yt 6 2] t_pdlo [yt 6 1] t_pdhi [yt 6 3]]
set used [dict create]
foreach {n net} [list {*}$taps 200 vref] {
    lassign [dict get $ends $n] r c top
    set below [expr {$top ? $r + 1 : $r}]
    set k [expr {[dict exists $used $below] ? [dict get $used $below] : 0}]
    dict set used $below [expr {$k + 1}]
    # vref rides just above the last row
    set y [expr {$net eq "vref" ? [yt $below 4] : [yt $below $k]}]
    vwire m1 [xc $c] [yh $r $top] [expr {$y + ($top ? 0.2 : -0.2)}] 0.4
    via 1 [xc $c] $y
    hwire m2 $y [expr {[dict get $channel $net] - 0.3}] [expr {[xc $c] + 0.2}] 0.4
    dict set outs $net $y
}
dict for {net y} $outs {
    set x [dict get $channel $net]
    via 2 $x $y
    vwire m3 $x 0 [expr {$y + 0.3}] 0.6
}


# dummies: columns 0 and 18 on vss rails, the spare bars of rows 5 and 16 and the groups' rows
# strapped to the rail beside them
set tap_y 2.5
foreach c [list 0 [expr {$columns - 1}]] {
    vwire m1 [xc $c] [expr {$tap_y - 0.3}] [yh $rows 1] 2.0
}
foreach strap [list {5 14 18} {16 0 4} {*}[lmap r $block_rows {list $r 17 18}]] {
    lassign $strap r c1 c2
    foreach end {0 1} {hwire m1 [yh $r $end] [xc $c1] [xc $c2] $joint}
}

# substrate tap along the bottom, vss up the channel
rect psd 0 [expr {$tap_y - 0.085}] $right [expr {$tap_y + 0.085}]
setbox [expr {$right / 2.0}] $tap_y [expr {$right / 2.0}] $tap_y
sky130::draw_contact [expr {$right - 0.77}] 0 0 0.08 0.17 psd psc li horz
rect li 0 [expr {$tap_y - 0.085}] $right [expr {$tap_y + 0.085}]
setbox 0.3 [expr {$tap_y - 0.085}] [expr {$right - 0.3}] [expr {$tap_y + 0.085}]
sky130::mcon_draw horz
rect m1 0.1 [expr {$tap_y - 0.3}] [expr {$right - 0.1}] [expr {$tap_y + 0.3}]
stack [dict get $channel vss] $tap_y 2
vwire m3 [dict get $channel vss] 0 [expr {$tap_y + 0.3}] 0.6


# enable switch under the foot, lying along the row with its gate contact at the left end
set sw [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 20 l 0.15 nf 1 guard 1 \
    topc 1 botc 0 viagl 100 viagr 100]
set sx [expr {[xc 2] + 1.0}]
set sy 5.5
place $sw $sx $sy 270
# source row onto the ring, the ring down to the substrate tap
rect m1 [expr {$sx - 9.5}] [expr {$sy - 0.905}] [expr {$sx + 9.5}] [expr {$sy - 0.105}]
rect m1 [expr {$sx + 6.0}] [expr {$tap_y}] [expr {$sx + 8.0}] [expr {$sy - 0.7}]
# drain row widened for its vias, then up to the foot of unit 1
rect m1 [expr {$sx - 9.5}] [expr {$sy + 0.105}] [expr {$sx + 9.5}] [expr {$sy + 0.5}]
set foot_x [expr {$sx - 8.5}]
for {set k 0} {$k < 8} {incr k} {via 1 [expr {$foot_x + 2.0 * $k}] [expr {$sy + 0.31}]}
hwire m2 [expr {$sy + 0.31}] [expr {$foot_x - 0.2}] [expr {$foot_x + 14.2}] 0.4
vwire m2 $foot_x [expr {$sy + 0.1}] [expr {[yh 1 0] + 0.3}] 0.6
via 1 $foot_x [yh 1 0]
# gate out to en
set gate_x [expr {$sx - 10.3}]
rect m1 [expr {$sx - 10.7}] [expr {$sy - 0.2}] [expr {$sx - 10.0}] [expr {$sy + 0.2}]
via 1 $gate_x $sy
hwire m2 $sy [dict get $channel en] [expr {$gate_x + 0.2}] 0.4
via 2 [dict get $channel en] $sy
vwire m3 [dict get $channel en] 0 [expr {$sy + 0.3}] 0.6
# enb is a pin of the symbol only; the switch needs en alone
vwire m3 [dict get $channel enb] 0 1.5 0.6


# ports along the bottom, in the order of the symbol
set index 1
foreach net $ports {
    set x [dict get $channel $net]
    setbox [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
    label $net c metal3
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "ladder %.2f x %.2f um" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]]]
gds write build/layout/ladder.gds
quit -noprompt
