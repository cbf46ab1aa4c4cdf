# majlo ota, the folded cascode of design/ota.sch with its trunk of m3 tracks and cgn and cgp
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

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

# Channel and trunk tracks are sorted by the core's names for inp, inn and out, which keeps the
# track order of the drawn core.
set core_names {inp vcm_q inn x out oa}
set shielded {inn}

file mkdir build/layout

units internal
snap internal
drc off
cellname create ota
load ota

source layout/geometry.tcl
proc by_core_name {a b} {
    global core_names
    set a [expr {[dict exists $core_names $a] ? [dict get $core_names $a] : $a}]
    set b [expr {[dict exists $core_names $b] ? [dict get $core_names $b] : $b}]
    return [string compare $a $b]
}

# a device cell and its measured geometry in its own frame
proc measure {cell layers} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load ota
    return [lmap v $bbox {u $v}]
}
proc cellbox {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    load ota
    return [lmap v $bbox {u $v}]
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [i $x] [i $y]]
}

# tracks in a channel, with inn between vss shields
proc order_tracks {nets} {
    global shielded
    set plain [lsort -command by_core_name [lmap n $nets {if {$n in [concat $shielded vss]} continue; set n}]]
    set inner [lmap n $shielded {if {$n ni $nets} continue; set n}]
    if {[llength $inner] == 0} {
        if {"vss" in $nets} {lappend plain vss}
        return $plain
    }
    lappend plain vss
    foreach n $inner {lappend plain $n vss}
    return $plain
}



# devices
foreach {name model drain gate source w l nf} $mos {
    dict set device $name [dict create model $model d $drain g $gate s $source w $w l $l nf $nf]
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
            cx [list [expr {-$reach}]] cy [list [lindex $lines 0]] cnet [list $end1] \
            gx [list $xend] pad [lindex $lines end] gnet [list $end2]]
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
# The out track runs between vdd and the inn shields, down to the bottom edge for its pin
set pitch3 0.75
set width3 0.4
set ota_nets [lsort -unique -command by_core_name [lmap t $channel {lindex $t 0}]]
set head {vdd out vss inn vss gp gn vss}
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
    if {$n eq "inn"} {
        # inn passes the out trunk on m1, under an m2 vss patch joined to its two shield tracks
        set xo [trunk_of out]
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


# cgn and cgp right of the trunk, where the core leaves room above its capacitor array
set cap_y 87.2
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


# trunk tracks. The vss and out tracks reach the bottom edge, where the core's m4 bus passes
# under the trunk, and the vss tracks are tied there on m4 in the bus's own vss rows.
set ymax [expr {max($cap_y, $ytop)}]
set trunk_bottom [expr {$ota_y0 + 0.1}]
set tie_y {0.0 -1.4 -2.8}
set vss_x {}
foreach n $trunk x $trunk_x {
    set ys [expr {[dict exists $trunk_y $n] ? [dict get $trunk_y $n] : {}}]
    if {$n eq "vss"} {
        vwire m3 $x $trunk_bottom [expr {$ymax - 1.5}] $width3
        foreach y $tie_y {via 3 $x $y}
        lappend vss_x $x
    } elseif {$n eq "out"} {
        vwire m3 $x $trunk_bottom [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $width3
    } else {
        vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $width3
    }
}
foreach y $tie_y {
    hwire m4 $y [expr {[lindex $vss_x 0] - 0.3}] [expr {[lindex $vss_x end] + 0.3}] 0.4
}


# ports, vdd, ibias and inp at the top of their tracks, the others at the bottom
set ports {}
foreach n {vdd ibias inp} {
    set x [trunk_of $n]
    set y [tcl::mathfunc::max {*}[dict get $trunk_y $n]]
    lappend ports [list $n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
}
foreach n {out vss} x [list [trunk_of out] [lindex $trunk_x end]] {
    lappend ports [list $n [expr {$x - 0.2}] $trunk_bottom [expr {$x + 0.2}] [expr {$trunk_bottom + 0.4}]]
}
set x [trunk_of inn]
set y [expr {[tcl::mathfunc::min {*}[dict get $trunk_y inn]] - 0.3}]
lappend ports [list inn [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]]
set index 1
foreach p {vdd vss ibias inp inn out} {
    lassign [lsearch -index 0 -inline $ports $p] n x1 y1 x2 y2
    setbox $x1 $y1 $x2 $y2
    label $n c metal3
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "ota %.2f x %.2f um" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]]]
gds write build/layout/ota.gds
quit -noprompt
