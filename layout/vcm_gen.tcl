# majlo vcm_gen, the vcm_q divider under its MIM decoupling beside the vcm_s divider
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vcm_gen.tcl

# decoupling units, as in design/vcm_gen.sch
set unit_q {w 25 l 25}
set unit_ms {w 10 l 9.8}
set ms_columns 2
set ms_rows 7
set ms_pitch 13.0

# Every row has one bottom-plate net, so the row's plates are joined on m3 and run to the rail on
# their side (vdd left, vss right). The order u l l u u l l u puts the vdd and vss halves on one
# centroid.
set row_nets {vdd vss vss vdd vdd vss vss vdd}
set columns 4
set row_pitch 28.0
set column_gap 1.54
# room for the vss rail and shield right of the array
set shield_gap 4.5

# divider units, the upper and lower halves interleaved, each half a chain with its joins
# alternately at the top and the bottom ends
set unit_rq {w 0.69 l 200}
set unit_rs {w 2.85 l 27.4}
set halves_q 21
set pitch_rq 2.6
set pitch_rs 5.0
# the top pads of the vcm_q divider, just under the bar that joins the vcm_q plates
set top_q 222.0

file mkdir build/layout

units internal
snap internal
drc off
cellname create vcm_gen
load vcm_gen

source layout/geometry.tcl

proc measure {cell layers} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load vcm_gen
    return [lmap v $bbox {u $v}]
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [i $x] [i $y]]
}
proc stack {x y top} {
    for {set n 1} {$n <= $top} {incr n} {via $n $x $y}
    if {$top == 3} {rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
}


# capacitor units
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$unit_q]
lassign [measure $cap metal3] m3x1 m3y1 m3x2 m3y2
lassign [measure $cap mimcapcontact] topx1 -> topx2

set column_x {}
for {set c 0} {$c < $columns} {incr c} {
    lappend column_x [expr {-$m3x1 + $c * ($m3x2 - $m3x1 + $column_gap)}]
}
set row_y {}
for {set r 0} {$r < [llength $row_nets]} {incr r} {
    lappend row_y [expr {$row_pitch / 2.0 + $r * $row_pitch}]
}
set left [expr {[lindex $column_x 0] + $m3x1}]
set q_right [expr {[lindex $column_x end] + $m3x2}]
set bottom [expr {[lindex $row_y 0] + $m3y1}]
set top [expr {[lindex $row_y end] + $m3y2}]

foreach y $row_y {
    foreach x $column_x {place $cap $x $y}
}

# rails: vdd left of the array, vss right of it and right of the vcm_s divider
set rail_w 2.0
set rail(vdd) [expr {$left - 4.0}]
set rail(inner) [expr {$q_right + $shield_gap / 2.0}]
set s_left [expr {$q_right + $shield_gap}]
set ms_x0 [expr {$s_left + 7.0}]
set ms_x {}
for {set c 0} {$c < $ms_columns} {incr c} {lappend ms_x [expr {$ms_x0 + $c * $ms_pitch}]}
set rail(vss) [expr {[lindex $ms_x end] + 9.0}]
set rail_y1 -6.0
set rail_y2 [expr {$top_q + 8.0}]
foreach n {vdd inner vss} {vwire m3 $rail($n) $rail_y1 $rail_y2 $rail_w}
foreach y $row_y n $row_nets {
    set x1 [expr {$n eq "vdd" ? $rail(vdd) : $left}]
    set x2 [expr {$n eq "vss" ? $rail(inner) : $q_right}]
    rect m3 $x1 [expr {$y + $m3y1}] $x2 [expr {$y + $m3y2}]
}

# top plates, one m4 strap down each column, the straps joined in a bar above the array
set bar_y [expr {$top_q + 3.0}]
foreach x $column_x {
    rect m4 [expr {$x + $topx1 + 0.5}] [expr {$bottom + 0.4}] [expr {$x + $topx2 - 0.5}] [expr {$bar_y + 0.4}]
}
set bar_x1 [expr {[lindex $column_x 0] + $topx1 + 0.5}]
set bar_x2 [expr {[lindex $column_x end] + $topx2 - 0.5}]
hwire m4 $bar_y $bar_x1 $bar_x2 0.8

# vss on m4 around vcm_q: left of the array, above the bar, below the array and over the inner
# rail, joined to the inner rail along its length and to the outer vss rail at the top
set ring_x1 [expr {$left - 1.5}]
set ring_x2 $rail(inner)
set ring_y1 [expr {$bottom - 1.5}]
set ring_y2 [expr {$bar_y + 2.5}]
vwire m4 $ring_x1 $ring_y1 $ring_y2 0.8
vwire m4 $ring_x2 $ring_y1 $ring_y2 0.8
hwire m4 $ring_y2 $ring_x1 [expr {$rail(vss) + 0.4}] 0.8
hwire m4 $ring_y1 $ring_x1 $ring_x2 0.8
via 3 $rail(vss) $ring_y2
foreach y $row_y {via 3 $rail(inner) $y}


# vcm_q divider under the vcm_q columns: position 2k holds unit k+1 of the upper half (vdd to
# vcm_q), position 2k+1 unit k+1 of the lower half (vcm_q to vss)
set rq [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 {*}$unit_rq guard 0]
set pad_q [expr {[lindex [measure $rq metal1] 3] - 1.05}]
set units [expr {2 * $halves_q}]
set rq_x0 [expr {($bar_x1 + $bar_x2 - ($units - 1) * $pitch_rq) / 2.0}]
set rq_y [expr {$top_q - $pad_q}]
set pad_top $top_q
set pad_bottom [expr {$rq_y - $pad_q}]
proc rq_x {p} {
    global rq_x0 pitch_rq
    return [expr {$rq_x0 + $p * $pitch_rq}]
}
for {set p 0} {$p < $units} {incr p} {place $rq [rq_x $p] $rq_y}

# joins: the upper half on m1 beyond the pads, the lower half on m2 across them
proc join_m1 {p q y_pad y_line} {
    vwire m1 [rq_x $p] $y_pad $y_line 0.3
    vwire m1 [rq_x $q] $y_pad $y_line 0.3
    hwire m1 $y_line [expr {[rq_x $p] - 0.15}] [expr {[rq_x $q] + 0.15}] 0.3
}
proc join_m2 {p q y} {
    via 1 [rq_x $p] $y
    via 1 [rq_x $q] $y
    hwire m2 $y [rq_x $p] [rq_x $q] 0.3
}
for {set k 1} {$k < $halves_q} {incr k} {
    set upper [expr {2 * ($k - 1)}]
    set lower [expr {$upper + 1}]
    if {$k % 2} {
        join_m1 $upper [expr {$upper + 2}] $pad_top [expr {$pad_top + 1.5}]
        join_m2 $lower [expr {$lower + 2}] $pad_bottom
    } else {
        join_m1 $upper [expr {$upper + 2}] $pad_bottom [expr {$pad_bottom - 1.5}]
        join_m2 $lower [expr {$lower + 2}] $pad_top
    }
}

# vcm_q: the top ends of the last upper unit and the first lower unit, joined on m1 above the
# pads and taken up to the bar between the array and the vss ring
set last_upper [expr {$units - 2}]
vwire m1 [rq_x $last_upper] $pad_top $bar_y 0.3
via 1 [rq_x 1] $pad_top
vwire m2 [rq_x 1] $pad_top $bar_y 0.3
via 1 [rq_x 1] $bar_y
hwire m1 $bar_y [expr {[rq_x 1] - 0.15}] [expr {[rq_x $last_upper] + 0.15}] 0.3
stack [rq_x [expr {$units / 2}]] $bar_y 3

# vdd and vss ends along the bottom on m1, to the rails
set end_y [expr {$pad_bottom - 3.0}]
vwire m1 [rq_x 0] $pad_bottom $end_y 0.3
hwire m1 $end_y $rail(vdd) [expr {[rq_x 0] + 0.15}] 0.3
stack $rail(vdd) $end_y 2
vwire m1 [rq_x [expr {$units - 1}]] $pad_bottom $end_y 0.3
hwire m1 $end_y [expr {[rq_x [expr {$units - 1}]] - 0.15}] $rail(inner) 0.3
stack $rail(inner) $end_y 2


# vcm_s decoupling: nfet gates on vcm_s, each in its own substrate ring. Source and drain are
# joined to the ring's sides on m1, the gates are taken up on m2 to a vcm_s trunk on m3.
set ms [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$unit_ms nf 1 guard 1 \
    topc 1 botc 0 viagl 100 viagr 100]
lassign [measure $ms polycont] -> gate_y1 -> gate_y2
set gate_y [expr {$gate_y2 + 0.1}]
set ms_y0 [expr {$bottom + 44.0}]
set s_x [expr {([lindex $ms_x 0] + [lindex $ms_x end]) / 2.0}]
for {set r 0} {$r < $ms_rows} {incr r} {
    set y [expr {$ms_y0 + $r * $ms_pitch}]
    foreach x $ms_x {
        place $ms $x $y
        foreach side {-1 1} {
            rect m1 [expr {$x + $side * 4.9}] [expr {$y - 4.6}] [expr {$x + $side * 5.75}] [expr {$y + 4.6}]
        }
        rect m1 [expr {$x - 0.3}] [expr {$y + $gate_y1 - 0.05}] [expr {$x + 0.3}] [expr {$y + $gate_y + 0.3}]
        via 1 $x [expr {$y + $gate_y}]
    }
    hwire m2 [expr {$y + $gate_y}] [lindex $ms_x 0] [lindex $ms_x end] 0.3
    via 2 $s_x [expr {$y + $gate_y}]
    rect m1 [expr {[lindex $ms_x 0] + 5.5}] [expr {$y - 2.0}] [expr {[lindex $ms_x end] - 5.5}] [expr {$y + 2.0}]
    hwire m1 $y [expr {[lindex $ms_x end] + 5.5}] $rail(vss) 0.6
    stack $rail(vss) $y 2
}
set ms_top [expr {$ms_y0 + ($ms_rows - 1) * $ms_pitch + $gate_y + 0.3}]


# vcm_s divider below its decoupling: rsu1, rsl1, rsu2, rsl2 from the left, joined at the top,
# vcm_s taken from the bottom ends of rsl1 and rsu2 up a trunk on m3
set rs [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 {*}$unit_rs guard 0]
set pad_s [expr {[lindex [measure $rs metal1] 3] - 1.05}]
set rs_x {}
for {set p 0} {$p < 4} {incr p} {lappend rs_x [expr {$s_x + ($p - 1.5) * $pitch_rs}]}
set s_bottom [expr {$bottom + 4.5}]
set join_s [expr {$s_bottom - 1.5}]
set s_top [expr {$s_bottom + 2 * $pad_s}]
foreach x $rs_x {place $rs $x [expr {$s_bottom + $pad_s}]}
lassign $rs_x s0 s1 s2 s3
foreach x [list $s0 $s2] {vwire m1 $x $s_top [expr {$s_top + 1.5}] 0.3}
hwire m1 [expr {$s_top + 1.5}] [expr {$s0 - 0.15}] [expr {$s2 + 0.15}] 0.3
via 1 $s1 $s_top
via 1 $s3 $s_top
hwire m2 $s_top $s1 $s3 0.3
foreach x [list $s1 $s2] {vwire m1 $x $s_bottom $join_s 0.3}
hwire m1 $join_s [expr {$s1 - 0.15}] [expr {$s2 + 0.15}] 0.3
stack $s_x $join_s 2
vwire m3 $s_x [expr {$join_s - 0.3}] $ms_top 0.6
set s_end [expr {$join_s - 1.5}]
vwire m1 $s0 $s_bottom $s_end 0.3
via 1 $s0 $s_end
hwire m2 $s_end $rail(vdd) $s0 0.3
via 2 $rail(vdd) $s_end
vwire m1 $s3 $s_bottom $s_end 0.3
hwire m1 $s_end $s3 $rail(vss) 0.3
stack $rail(vss) $s_end 2


# substrate tie below the vss end of the vcm_q divider
set tap_x [expr {$rail(inner) - 4.0}]
set tap_y [expr {$end_y - 5.0}]
setbox $tap_x $tap_y $tap_x $tap_y
sky130::guard_ring 3.0 3.0 [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagl 100 viagr 100 full_metal 1}]
vwire m1 [expr {$tap_x + 1.5}] $tap_y $end_y 0.4


# ports
set ports [list \
    vdd m3 [expr {$rail(vdd) - 0.5}] [expr {$rail_y2 - 1.0}] [expr {$rail(vdd) + 0.5}] $rail_y2 \
    vss m3 [expr {$rail(vss) - 0.5}] [expr {$rail_y2 - 1.0}] [expr {$rail(vss) + 0.5}] $rail_y2 \
    vcm_q m4 [expr {$bar_x1 + 0.5}] [expr {$bar_y - 0.4}] [expr {$bar_x1 + 1.5}] [expr {$bar_y + 0.4}] \
    vcm_s m3 [expr {$s_x - 0.3}] [expr {$ms_top - 1.0}] [expr {$s_x + 0.3}] $ms_top]
set index 1
foreach {n layer x1 y1 x2 y2} $ports {
    setbox $x1 $y1 $x2 $y2
    label $n c [dict get {m3 metal3 m4 metal4} $layer]
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "vcm_gen %.2f x %.2f um" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]]]
gds write build/layout/vcm_gen.gds
quit -noprompt
