# majlo core, the ota and the capacitor array drawn as one cell
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

# ota transistors, as in design/ota.sch
#   name  model          drain gate  source w    l    nf
set mos {
    mb0   nfet_01v8_lvt  ibias ibias vss    10   1    1
    mb1   nfet_01v8_lvt  vbp   ibias vss    5    1    1
    mb2   pfet_01v8      vbp   vbp   vdd    9.2  1    1
    mb3   nfet_01v8_lvt  vcp   ibias vss    2.5  1    1
    mb4   pfet_01v8_lvt  vcp   vcp   zp     14.4 0.5  1
    mb5   pfet_01v8      vcn   vbp   vdd    4.6  1    1
    mb6   nfet_01v8_lvt  vcn   vcn   yn     3.5  0.5  1
    mt    nfet_01v8_lvt  tail  ibias vss    60   1    6
    m1    nfet_01v8      fp1   inp   tail   48   0.5  8
    m2    nfet_01v8      fp2   inn   tail   48   0.5  8
    mp1   pfet_01v8      fp1   vbp   vdd    80   1    8
    mp2   pfet_01v8      fp2   vbp   vdd    80   1    8
    mpc1  pfet_01v8_lvt  d1    vcp   fp1    60   0.5  6
    mpc2  pfet_01v8_lvt  out   gp    fp2    60   0.5  6
    mnc1  nfet_01v8_lvt  d1    vcn   sn1    12   0.5  2
    mnc2  nfet_01v8_lvt  out   gn    sn2    12   0.5  2
    mn1   nfet_01v8      sn1   d1    vss    5    1.5  1
    mn2   nfet_01v8      sn2   d1    vss    5    1.5  1
    mbt1  pfet_01v8      tb1   vbp   vdd    3.6  1    1
    mbi1  pfet_01v8      bd1   yn    tb1    4    1    1
    mbi2  pfet_01v8      gn    sn2   tb1    4    1    1
    mbl1  nfet_01v8      bd1   bd1   vss    1    2    1
    mbl2  nfet_01v8      gn    bd1   vss    1    2    1
    mbt2  nfet_01v8_lvt  tb2   ibias vss    2    1    1
    mbi3  nfet_01v8      bf1   zp    tb2    4    1    1
    mbi4  nfet_01v8      bf2   fp2   tb2    4    1    1
    mbs1  pfet_01v8      bf1   vbp   vdd    3.6  1    1
    mbs2  pfet_01v8      bf2   vbp   vdd    3.6  1    1
    mbc1  pfet_01v8_lvt  bo1   vcp   bf1    3    0.5  1
    mbc2  pfet_01v8_lvt  gp    vcp   bf2    3    0.5  1
    mbl3  nfet_01v8      bo1   bo1   vss    1    4    1
    mbl4  nfet_01v8      gp    bo1   vss    1    4    1
    mcz   nfet_01v8      vss   zp    vss    8    8    1
    mcy   pfet_01v8      vdd   yn    vdd    8    8    1
}

# ota res_high_po resistors (body on vss) and mim capacitors (bottom plate on vss)
# A resistor is drawn as a stack of equal sections joined in series, first end at the bottom.
# Each section brings its own contact heads, so three sections simulate about 2.5% above one
# straight device of the same length. One straight rb1 would set the ota width at 82 um.
#   name  ends     w     l   sections
set resistors {
    rb1   vdd zp   0.35  78  3
    rb2   vss yn   0.35  70  3
}
#   name  top  w  l
set ota_caps {
    cgn   gn   5  5
    cgp   gp   6  6
}

# ota rows, bottom to top. A pair is interdigitated, with a common centroid where nf allows.
# The mos capacitors mcz and mcy sit beside the first device whose gate takes their net
set nmos_rows {
    {{single mt} {pair m1 m2} {pair mn1 mn2} {single mnc1} {single mnc2} {pair mbl1 mbl2}}
    {{single mb0} {single mb1} {single mb3} {single mbt2} {single mb6} {cap mcz} {pair mbi3 mbi4} {pair mbl3 mbl4}}
    {{res rb1} {res rb2}}
}
set pmos_rows {
    {{pair mbs1 mbs2} {cap mcy} {pair mbi1 mbi2} {single mbc1} {single mbc2} {single mb2} {single mb5} {single mb4} {single mbt1}}
    {{single mpc1} {single mpc2} {pair mp1 mp2}}
}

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

# ota net names seen from the core
set alias {inp vcm_q inn x out oa}
set shielded {x j}
set bus_order {vss x vss j vss d r s1 out}

file mkdir build/layout

units internal
snap internal
drc off
cellname create core
load core

source layout/geometry.tcl
proc net {name} {
    global alias
    if {[dict exists $alias $name]} {return [dict get $alias $name]}
    return $name
}

# a device cell and its measured geometry in its own frame
proc measure {cell layers} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load core
    return [lmap v $bbox {u $v}]
}
proc cellbox {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    load core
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


# ota
foreach {name model drain gate source w l nf} $mos {
    dict set device $name [dict create model $model d [net $drain] g [net $gate] \
        s [net $source] w $w l $l nf $nf]
}

# finger order of a segment with a dummy (-) at each end. Where nf allows, a pair alternates
# in units of two fingers around a shared drain, which puts sources at the ends
proc fingers {spec} {
    global device
    lassign $spec kind a b
    set nf [dict get $device $a nf]
    if {$kind eq "single"} {
        return [concat - [lrepeat $nf $a] -]
    }
    if {$kind eq "cap"} {return [lrepeat $nf $a]}
    if {[dict get $device $b nf] != $nf} {error "$a and $b differ in fingers"}
    set units [expr {$nf >= 4 && $nf % 2 == 0 ? $nf / 2 : $nf}]
    set order [concat {*}[lrepeat [expr {$units / 2}] [list $a $b $b $a]]]
    if {$units % 2} {lappend order $a $b}
    if {$units != $nf} {set order [concat {*}[lmap f $order {list $f $f}]]}
    return [concat - $order -]
}

# nets on the contacts of a shared diffusion, empty if two neighbours share none
proc contacts {order first} {
    global device
    set real [lmap f $order {if {$f eq "-"} continue; set f}]
    set start [lsearch -not $order -]
    set d0 [lindex $real 0]
    set left [dict get $device $d0 $first]
    set nets [lrepeat [expr {$start + 1}] $left]
    foreach f $real {
        set s [dict get $device $f s]
        set d [dict get $device $f d]
        if {$left eq $s} {set left $d} elseif {$left eq $d} {set left $s} else {return {}}
        lappend nets $left
    }
    while {[llength $nets] <= [llength $order]} {lappend nets $left}
    return $nets
}

proc segment {spec} {
    global device resistors
    lassign $spec kind a
    if {$kind eq "res"} {
        set r [lsearch -index 0 -inline [lmap {n e1 e2 w l k} $resistors {list $n $e1 $e2 $w $l $k}] $a]
        lassign $r name end1 end2 w l sections
        set gen "res_high_po_[string map {. p} [format %.2f $w]]"
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen w $w \
            l [expr {round(200.0 * $l / $sections) / 200.0}] nx $sections guard 0]
        # drawn on its side, sections stacked bottom to top with their ends left and right
        lassign [measure $cell metal1] x1 y1 x2 y2
        lassign [measure $cell xhrpoly] p1 -> p2
        set box [cellbox $cell]
        set reach [expr {$y2 - 0.6}]
        set step [expr {$sections > 1 ? ($p2 - $p1 - $w) / ($sections - 1) : 0}]
        set lines {}
        for {set k 0} {$k < $sections} {incr k} {
            lappend lines [expr {($k - ($sections - 1) / 2.0) * $step}]
        }
        set joins {}
        for {set k 0} {$k < $sections - 1} {incr k} {
            set x [expr {$k % 2 ? -$reach : $reach}]
            lappend joins [list [expr {$x - 0.3}] [expr {[lindex $lines $k] - 0.125}] \
                [expr {$x + 0.3}] [expr {[lindex $lines [expr {$k + 1}]] + 0.125}]]
        }
        # the far end of the top section leaves upward on a gate track
        set xend [expr {$sections % 2 ? $reach : -$reach}]
        return [dict create kind res cell $cell orient 90 \
            box [list [lindex $box 1] [lindex $box 0] [lindex $box 3] [lindex $box 2]] \
            top [lindex $box 2] bottom [lindex $box 0] joins $joins \
            cx [list [expr {-$reach}]] cy [list [lindex $lines 0]] cnet [list [net $end1]] \
            gx [list $xend] pad [lindex $lines end] gnet [list [net $end2]]]
    }
    set order [fingers $spec]
    set first [dict get $device $a]
    foreach f $order {
        if {$f eq "-"} continue
        set same [expr {[dict get $device $f model] eq [dict get $first model]
            && abs(double([dict get $device $f w]) / [dict get $device $f nf]
                - double([dict get $first w]) / [dict get $first nf]) < 1e-6
            && [dict get $device $f l] == [dict get $first l]}]
        if {!$same} {error "$f does not share a diffusion with $a"}
    }
    set cnet [contacts $order s]
    if {$cnet eq {}} {set cnet [contacts $order d]}
    if {$cnet eq {}} {error "no shared contact in $spec"}
    set model [dict get $first model]
    # a dummy has all three terminals on the contact it shares
    set gnet [lmap f $order c [lrange $cnet 0 end-1] {expr {$f eq "-" ? $c : [dict get $device $f g]}}]
    set nf [llength $order]
    set fw [expr {double([dict get $first w]) / [dict get $first nf]}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $fw l [dict get $first l] \
        nf $nf guard 0 topc 1 botc 0]
    set diff [expr {[string index $model 0] eq "n" ? "ndiff,ndiffc" : "pdiff,pdiffc"}]
    lassign [measure $cell $diff] dl db dr dt
    lassign [measure $cell polycont] -> py1 -> py2
    set pitch [expr {($dr - $dl - 0.29) / $nf}]
    set cx {}
    for {set k 0} {$k <= $nf} {incr k} {lappend cx [expr {$dl + 0.145 + $k * $pitch}]}
    set gx [lmap x [lrange $cx 0 end-1] {expr {$x + $pitch / 2.0}}]
    return [dict create kind mos cell $cell orient 0 box [cellbox $cell] top $dt bottom $db \
        pad [expr {($py1 + $py2) / 2.0}] cx $cx cy [lrepeat [llength $cx] [expr {$db + 0.2}]] \
        cnet $cnet gx $gx gnet $gnet joins {}]
}

# a row of segments, aligned on the top of their diffusions
proc plan_row {row rail} {
    set segs [lmap spec $row {segment $spec}]
    set x 0
    set height 0
    set above 0
    set sdnets {}
    set gnets {}
    set placed {}
    foreach s $segs {
        lassign [dict get $s box] bx1 by1 bx2 by2
        dict set s dx [expr {$x - $bx1}]
        set x [expr {$x + $bx2 - $bx1 + 1.2}]
        set height [expr {max($height, [dict get $s top] - [dict get $s bottom])}]
        if {[dict get $s kind] eq "mos"} {
            set above [expr {max($above, [dict get $s pad] - [dict get $s top] + 0.13)}]
        }
        lappend sdnets {*}[dict get $s cnet] $rail
        lappend gnets {*}[dict get $s gnet]
        lappend placed $s
    }
    return [dict create segs $placed width [expr {$x - 1.2}] height $height above $above \
        sd [order_tracks [lsort -unique $sdnets]] gate [order_tracks [lsort -unique $gnets]]]
}

set pitch2 0.6
set width2 0.3

# a row drawn up from y0, its channel tracks running right to the trunk
proc draw_row {plan x0 y0 width rail} {
    global pitch2 width2 channel
    set sd [dict get $plan sd]
    set gates [dict get $plan gate]
    set sdy [dict create]
    set k 0
    foreach n $sd {dict set sdy $n [expr {$y0 + 0.45 + $k * $pitch2}]; incr k}
    # a tap strip under the devices keeps every diffusion near a well or substrate tie
    set ytap [expr {$y0 + 0.65 + [llength $sd] * $pitch2}]
    lassign [expr {$rail eq "vss" ? {psd psc} : {nsd nsc}}] tap tapc
    rect $tap [expr {$x0 - 0.885}] [expr {$ytap - 0.085}] [expr {$x0 + $width + 0.885}] [expr {$ytap + 0.085}]
    setbox [expr {$x0 + $width / 2.0}] $ytap [expr {$x0 + $width / 2.0}] $ytap
    sky130::draw_contact [expr {$width + 1.0}] 0 0 0.08 0.17 $tap $tapc li horz
    rect li [expr {$x0 - 0.885}] [expr {$ytap - 0.085}] [expr {$x0 + $width + 0.885}] [expr {$ytap + 0.085}]
    set ytop [expr {$ytap + 0.7 + [dict get $plan height]}]
    set ypad [expr {$ytop + [dict get $plan above]}]
    set gy [dict create]
    set k 0
    foreach n $gates {dict set gy $n [expr {$ypad + 0.75 + $k * $pitch2}]; incr k}
    set reach [dict create]
    foreach s [dict get $plan segs] {
        set ox [expr {$x0 + [dict get $s dx]}]
        set oy [expr {$ytop - [dict get $s top]}]
        place [dict get $s cell] $ox $oy [dict get $s orient]
        foreach join [dict get $s joins] {
            lassign $join x1 y1 x2 y2
            rect m1 [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
        }
        foreach cx [dict get $s cx] cy [dict get $s cy] n [dict get $s cnet] {
            set x [expr {$ox + $cx}]
            set y [dict get $sdy $n]
            vwire m1 $x [expr {$y - 0.2}] [expr {$oy + $cy}] 0.26
            via 1 $x $y
            dict lappend reach $n $x
        }
        foreach gx [dict get $s gx] n [dict get $s gnet] {
            set x [expr {$ox + $gx}]
            set y [dict get $gy $n]
            vwire m1 $x [expr {$oy + [dict get $s pad]}] [expr {$y + 0.2}] 0.26
            via 1 $x $y
            dict lappend reach g$n $x
        }
    }
    foreach n $sd {
        set xs [expr {[dict exists $reach $n] ? [dict get $reach $n] : [list $x0]}]
        lappend channel [list $n [dict get $sdy $n] [tcl::mathfunc::min {*}$xs]]
    }
    foreach n $gates {
        set xs [expr {[dict exists $reach g$n] ? [dict get $reach g$n] : [list $x0]}]
        lappend channel [list $n [dict get $gy $n] [tcl::mathfunc::min {*}$xs]]
    }
    return [expr {$ypad + 0.45 + [llength $gates] * $pitch2 + 0.3}]
}

# one guard ring a row, the rings of a group all of one width
proc draw_group {rows x0 y0 width rail} {
    global ring
    if {$rail eq "vss"} {
        set type {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set type {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set gw [expr {$width + 1.6}]
    set y $y0
    foreach row $rows {
        set y1 [expr {[draw_row $row $x0 [expr {$y + 1.2}] $width $rail] + 0.6}]
        setbox [expr {$x0 + $width / 2.0}] [expr {($y + $y1) / 2.0}] \
            [expr {$x0 + $width / 2.0}] [expr {($y + $y1) / 2.0}]
        sky130::guard_ring $gw [expr {$y1 - $y - 1.0}] [dict merge $sky130::ruleset $type \
            {viagl 100 viagr 100 full_metal 1}]
        lappend ring [list $rail [expr {$x0 + $width / 2.0 + $gw / 2.0}] $y $y1]
        set y [expr {$y1 + 0.8}]
    }
    if {$rail eq "vdd"} {rect nwell [expr {$x0 - 1.2}] [expr {$y0 + 0.2}] [expr {$x0 + $width + 1.2}] [expr {$y - 1.0}]}
    return $y
}

set channel {}
set ring {}
set nplans [lmap row $nmos_rows {plan_row $row vss}]
set pplans [lmap row $pmos_rows {plan_row $row vdd}]
set ota_width [tcl::mathfunc::max {*}[lmap p [concat $nplans $pplans] {dict get $p width}]]

set ota_x0 0
set ota_y0 -6.0
set ytop [draw_group $nplans $ota_x0 $ota_y0 $ota_width vss]
set ytop [draw_group $pplans $ota_x0 [expr {$ytop + 2.0}] $ota_width vdd]


# trunk, one m3 track a net right of the ota. The last vss takes the bottom plates of cgn and cgp.
# The oa track runs between vdd and the x shields, down to the bottom edge for its pin
set pitch3 0.75
set width3 0.4
set ota_nets [lsort -unique [lmap t $channel {lindex $t 0}]]
set head {vdd oa vss x vss gp gn vss}
set trunk [concat [lmap n $ota_nets {if {$n in $head} continue; set n}] $head]
set trunk_x0 [expr {$ota_x0 + $ota_width + 3.0}]
set trunk_x {}
set k 0
foreach n $trunk {lappend trunk_x [expr {$trunk_x0 + $k * $pitch3}]; incr k}
proc trunk_of {n} {
    global trunk trunk_x
    return [lindex $trunk_x [lsearch $trunk $n]]
}
set trunk_right [expr {[lindex $trunk_x end] + $width3 / 2.0}]

# every channel track runs to the first trunk track of its net
set trunk_y [dict create]
foreach t $channel {
    lassign $t n y x
    set xt [trunk_of $n]
    if {$n eq "x"} {
        # x passes the oa trunk on m1, under an m2 vss patch joined to its two shield tracks
        set xo [trunk_of oa]
        hwire m2 $y [expr {$x - 0.25}] [expr {$xo - 1.2}] $width2
        hwire m1 $y [expr {$xo - 1.2}] [expr {$xo + 1.2}] 0.3
        via 1 [expr {$xo - 1.2}] $y
        via 1 [expr {$xo + 1.2}] $y
        rect m2 [expr {$xo - 0.8}] [expr {$y - $pitch2}] [expr {$xo + 0.8}] [expr {$y + $pitch2}]
        hwire m2 $y [expr {$xo + 1.2}] [expr {$xt + 0.25}] $width2
        # the via1 and via2 pads sit 0.3 um apart here; one m2 piece fills the notch between them
        if {$xt - $xo - 1.2 < 0.6} {
            rect m2 [expr {$xo + 1.2 - 0.13}] [expr {$y - 0.19}] [expr {$xt + 0.14}] [expr {$y + 0.19}]
        }
    } else {
        hwire m2 $y [expr {$x - 0.25}] [expr {$xt + 0.25}] $width2
    }
    via 2 $xt $y
    dict lappend trunk_y $n $y
}
foreach {rail xr ylo yhi} [concat {*}$ring] {
    foreach t $channel {
        lassign $t n y
        if {$n eq $rail && $y > $ylo && $y < $yhi} {via 1 $xr $y}
    }
}


# capacitor array and the m4 bus under it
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
set cx [expr {$trunk_right + 1.5 - $capx1}]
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


# cgn and cgp above the array
set cap_y [expr {$array_top + 3.0}]
foreach {name top w l} $ota_caps {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set c1 [lindex [measure $cell mimcap] 0]
    lassign [measure $cell metal3] p1 p2 -> p4
    set q1 [lindex [measure $cell mimcapcontact] 0]
    set x [expr {$trunk_right + 1.5 - $c1}]
    set y [expr {$cap_y - $p2}]
    place $cell $x $y
    hwire m3 $y [lindex $trunk_x end] [expr {$x + $p1 + 0.2}] 0.5
    hwire m4 $y [expr {[trunk_of $top] - 0.3}] [expr {$x + $q1 + 0.2}] 0.5
    via 3 [trunk_of $top] $y
    dict lappend trunk_y $top $y
    set cap_y [expr {$y + $p4 + 2.0}]
}


# trunk tracks and bus rows
set ymax [expr {max($cap_y, $ytop)}]
set ylow [expr {[tcl::mathfunc::min {*}$bus_y] - 0.3}]
foreach n $trunk x $trunk_x {
    set ys [expr {[dict exists $trunk_y $n] ? [dict get $trunk_y $n] : {}}]
    foreach y [bus_rows $n] {
        via 3 $x $y
        lappend ys $y
        dict lappend bus_reach $n $x
    }
    if {$n eq "vss"} {
        vwire m3 $x $ylow [expr {$ymax - 1.5}] $width3
    } elseif {$n eq "oa"} {
        vwire m3 $x $ylow [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $width3
    } else {
        vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $width3
    }
}
# the out row, lowest of the bus, reaches left to just short of the oa track
dict lappend bus_reach out [expr {[trunk_of oa] + 0.8}]
set k 0
foreach n $bus_order y $bus_y {
    set xs [dict get $bus_reach $n]
    hwire m4 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $width4
    if {[lsearch $bus_order $n] == $k} {dict set bus_left $n [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]}
    incr k
}


# ports
set ports {}
foreach n {j x d r out s1 vss} {
    set y [lindex [bus_rows $n] 0]
    set x [dict get $bus_left $n]
    lappend ports [list $n metal4 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]]
}
foreach n {vdd ibias vcm_q} {
    set x [trunk_of $n]
    set y [tcl::mathfunc::max {*}[dict get $trunk_y $n]]
    lappend ports [list $n metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
}
set x [trunk_of oa]
lappend ports [list oa metal3 [expr {$x - 0.2}] $ylow [expr {$x + 0.2}] [expr {$ylow + 0.4}]]
set index 1
foreach p {vdd vss ibias vcm_q j x d r oa out s1} {
    lassign [lsearch -index 0 -inline $ports $p] n layer x1 y1 x2 y2
    setbox $x1 $y1 $x2 $y2
    label $n c $layer
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "core %.2f x %.2f um, %d capacitor units" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]] $units_placed]
gds write build/layout/core.gds
quit -noprompt
