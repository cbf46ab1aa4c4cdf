# auto-zeroed comparator, device rows under its capacitor array
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/testcmp.tcl

# transistors, as in design/testcmp.sch
#   name     model          drain    gate     source w     l
set mos {
    menbp    pfet_01v8      enb      en       vdd    0.84  0.15
    menbn    nfet_01v8      enb      en       vss    0.42  0.15
    mhead    pfet_01v8_hvt  vddg     enb      vdd    8     0.15
    mhead1   pfet_01v8_hvt  vdd1     enb      vdd    4     0.15
    mdoff    nfet_01v8      dout     enb      vss    0.42  0.15
    mpdxp    pfet_01v8      pcmpb    pcmp     vddg   0.84  0.15
    mpdxn    nfet_01v8      pcmpb    pcmp     vss    0.42  0.15
    maznp1   pfet_01v8      azb      az_sel   vddg   0.84  0.15
    maznp2   pfet_01v8      azb      pcmp     vddg   0.84  0.15
    maznn1   nfet_01v8      azb      az_sel   net1   0.84  0.15
    maznn2   nfet_01v8      net1     pcmp     vss    0.84  0.15
    mazp     pfet_01v8      az       azb      vddg   0.84  0.15
    mazn     nfet_01v8      az       azb      vss    0.42  0.15
    mselbp   pfet_01v8      az_selb  az_sel   vddg   0.84  0.15
    mselbn   nfet_01v8      az_selb  az_sel   vss    0.42  0.15
    mwtn     nfet_01v8      azdb     pcmp     wl     0.42  0.15
    mwtp     pfet_01v8      azdb     pcmpb    wl     0.84  0.15
    mwip     pfet_01v8      wlb      wl       vddg   0.84  0.15
    mwin     nfet_01v8      wlb      wl       vss    0.42  0.15
    mwfp     pfet_01v8      wf       wlb      vddg   0.42  0.5
    mwfn     nfet_01v8      wf       wlb      vss    0.42  0.5
    mwkn     nfet_01v8      wf       pcmpb    wl     0.42  0.15
    mwkp     pfet_01v8      wf       pcmp     wl     0.42  0.15
    mhtn     nfet_01v8      hi_sel   pcmp     hl     0.42  0.15
    mhtp     pfet_01v8      hi_sel   pcmpb    hl     0.84  0.15
    mhip     pfet_01v8      hlb      hl       vddg   0.84  0.15
    mhin     nfet_01v8      hlb      hl       vss    0.42  0.15
    mhfp     pfet_01v8      hf       hlb      vddg   0.42  0.5
    mhfn     nfet_01v8      hf       hlb      vss    0.42  0.5
    mhkn     nfet_01v8      hf       pcmpb    hl     0.42  0.15
    mhkp     pfet_01v8      hf       pcmp     hl     0.42  0.15
    mshp1    pfet_01v8      net2     wlb      vddg   1.68  0.15
    mshp2    pfet_01v8      sel_hi   hlb      net2   1.68  0.15
    mshn1    nfet_01v8      sel_hi   wlb      vss    0.42  0.15
    mshn2    nfet_01v8      sel_hi   hlb      vss    0.42  0.15
    mslp1    pfet_01v8      net3     wlb      vddg   1.68  0.15
    mslp2    pfet_01v8      sel_lo   hl       net3   1.68  0.15
    msln1    nfet_01v8      sel_lo   wlb      vss    0.42  0.15
    msln2    nfet_01v8      sel_lo   hl       vss    0.42  0.15
    mshbp    pfet_01v8      sel_hib  sel_hi   vddg   0.84  0.15
    mshbn    nfet_01v8      sel_hib  sel_hi   vss    0.42  0.15
    mslbp    pfet_01v8      sel_lob  sel_lo   vddg   0.84  0.15
    mslbn    nfet_01v8      sel_lob  sel_lo   vss    0.42  0.15
    mlep1    pfet_01v8      net4     pcmpb    vddg   1.68  0.15
    mlep2    pfet_01v8      le       az_sel   net4   1.68  0.15
    mlen1    nfet_01v8      le       pcmpb    vss    0.42  0.15
    mlen2    nfet_01v8      le       az_sel   vss    0.42  0.15
    mlebp    pfet_01v8      leb      le       vddg   0.84  0.15
    mlebn    nfet_01v8      leb      le       vss    0.42  0.15
    maz1bp   pfet_01v8      az1b     az       vddg   0.84  0.5
    maz1bn   nfet_01v8      az1b     az       vss    0.42  0.5
    maz1p_d  pfet_01v8      az1      az1b     vddg   0.84  0.5
    maz1n_d  nfet_01v8      az1      az1b     vss    0.42  0.5
    msd1p    pfet_01v8      sd1      pcmpb    vddg   0.84  0.5
    msd1n    nfet_01v8      sd1      pcmpb    vss    0.42  0.5
    msd2p    pfet_01v8      sd2      sd1      vddg   0.84  0.5
    msd2n    nfet_01v8      sd2      sd1      vss    0.42  0.5
    msd3p    pfet_01v8      sd3      sd2      vddg   0.84  0.5
    msd3n    nfet_01v8      sd3      sd2      vss    0.42  0.5
    msd4p    pfet_01v8      sd4      sd3      vddg   0.84  0.5
    msd4n    nfet_01v8      sd4      sd3      vss    0.42  0.5
    msmpp    pfet_01v8      smp      sd4      vddg   0.84  0.5
    msmpn    nfet_01v8      smp      sd4      vss    0.42  0.5
    msmpbp   pfet_01v8      smpb     smp      vdd    0.84  0.15
    msmpbn   nfet_01v8      smpb     smp      vss    0.42  0.15
    msmpoff  nfet_01v8      smp      enb      vss    0.42  0.15
    maz2p_d  pfet_01v8      az2      az_selb  vddg   0.84  0.5
    maz2n_d  nfet_01v8      az2      az_selb  vss    0.42  0.5
    maz2bp   pfet_01v8      az2b     az2      vddg   0.84  0.5
    maz2bn   nfet_01v8      az2b     az2      vss    0.42  0.5
    maz3p_d  pfet_01v8      az3      az2b     vddg   0.84  0.5
    maz3n_d  nfet_01v8      az3      az2b     vss    0.42  0.5
    maz3bp   pfet_01v8      az3b     az3      vddg   0.84  0.5
    maz3bn   nfet_01v8      az3b     az3      vss    0.42  0.5
    mazdp    pfet_01v8      azd      az3b     vddg   0.84  0.5
    mazdn    nfet_01v8      azd      az3b     vss    0.42  0.5
    mazdbp   pfet_01v8      azdb     azd      vddg   0.84  0.15
    mazdbn   nfet_01v8      azdb     azd      vss    0.42  0.15
    mrefn    nfet_01v8_lvt  t_ref    wlb      th     1     0.15
    mrefp    pfet_01v8_lvt  t_ref    wl       th     2     0.35
    mlon     nfet_01v8_lvt  t_lo     sel_lo   th     1     0.15
    mlop     pfet_01v8_lvt  t_lo     sel_lob  th     2     0.35
    mthin    nfet_01v8_lvt  t_hi     sel_hi   th     1     0.15
    mthip    pfet_01v8_lvt  t_hi     sel_hib  th     2     0.35
    msan     nfet_01v8      a        smp      ab     0.84  0.15
    msap     pfet_01v8      a        smpb     ab     0.84  0.15
    msadn    nfet_01v8      ab       smpb     ab     0.42  0.15
    msadp    pfet_01v8      ab       smp      ab     0.42  0.15
    mp1      pfet_01v8_lvt  o1       g1       vdd1   0.84  1
    mn1      nfet_01v8_lvt  o1       g1       vss    0.42  1
    maz1n    nfet_01v8      g1       az1      o1     0.84  0.15
    maz1p    pfet_01v8_hvt  g1       az1b     o1     0.84  0.15
    mdum1n   nfet_01v8      g1       az1b     g1     0.42  0.15
    mdum1p   pfet_01v8_hvt  g1       az1      g1     0.42  0.15
    mp2      pfet_01v8_lvt  o2       g2       vddg   0.84  1
    mn2      nfet_01v8_lvt  o2       g2       vss    0.42  1
    maz2n    nfet_01v8      g2       az2      o2     0.42  0.15
    maz2p    pfet_01v8      g2       az2b     o2     0.42  0.15
    mp3      pfet_01v8_lvt  o3       g3       vddg   0.84  1
    mn3      nfet_01v8_lvt  o3       g3       vss    0.42  1
    maz3n    nfet_01v8      g3       az3      o3     0.42  0.15
    maz3p    pfet_01v8      g3       az3b     o3     0.42  0.15
    mb1p     pfet_01v8      db       o3       vddg   0.84  0.15
    mb1n     nfet_01v8      db       o3       vss    0.42  0.15
    mb2p     pfet_01v8      dd       db       vddg   0.84  0.15
    mb2n     nfet_01v8      dd       db       vss    0.42  0.15
    mltn     nfet_01v8      dd       le       q      0.42  0.15
    mltp     pfet_01v8      dd       leb      q      0.84  0.15
    mq1p     pfet_01v8      qb       q        vddg   0.84  0.15
    mq1n     nfet_01v8      qb       q        vss    0.42  0.15
    mq2p     pfet_01v8      qf       qb       vddg   0.42  0.5
    mq2n     nfet_01v8      qf       qb       vss    0.42  0.5
    mfbn     nfet_01v8      qf       leb      q      0.42  0.15
    mfbp     pfet_01v8      qf       le       q      0.42  0.15
    mop      pfet_01v8      dout     qb       vddg   0.84  0.15
    mon      nfet_01v8      dout     qb       vss    0.42  0.15
}

# The headers are drawn as parallel 2 um devices, so that no finger is taller than the
# threshold mux pfets that set the row height; LVS merges them back.
set split {mhead 4 mhead1 2}

# rows bottom to top, each a list of segments of one polarity, every pfet segment in its own
# well. The segments are short, so that the n and p halves of a gate sit close together and
# the clock nets stay short: the delay chains were sized with no wiring on them.
# Stage 1, the sample switch and the threshold mux sit in the top row under the array, each
# switch beside its dummy, and the row below holds the chains that release them.
set rows {
    {{mwtn mwkn mwin mwfn} {mwtp mwkp mwip mwfp} {mhtn mhkn mhin mhfn} {mhtp mhkp mhip mhfp}
     {mshn1 mshn2 mshbn} {mshp1 mshp2 mshbp} {msln1 msln2 mslbn} {mslp1 mslp2 mslbp}}
    {{mhead mhead1 menbp} {menbn mdoff mpdxn} {mpdxp maznp1 maznp2 mazp mselbp}
     {maznn1 maznn2 mazn mselbn mlen1 mlen2 mlebn} {mlep1 mlep2 mlebp}}
    {{mn2 maz2n mn3 maz3n} {mp2 maz2p mp3 maz3p}
     {mb1n mb2n mltn mfbn mq1n mq2n mon} {mb1p mb2p mltp mfbp mq1p mq2p mop}}
    {{maz1bn maz1n_d msd1n msd2n} {maz1bp maz1p_d msd1p msd2p} {msd3n msd4n msmpn msmpbn msmpoff}
     {msd3p msd4p msmpp msmpbp} {maz2n_d maz2bn maz3n_d maz3bn mazdn mazdbn}
     {maz2p_d maz2bp maz3p_d maz3bp mazdp mazdbp}}
    {{mn1 maz1n mdum1n} {mp1 maz1p mdum1p} {msan msadn mrefn mlon mthin} {msap msadp mrefp mlop mthip}}
}

# capacitor array, 7 x 7 um units, top row first; each kind lists its top and bottom plate.
# The input (A) and threshold (T) units are a checkerboard of two rows, so every row and
# every column of the pair holds as many of one as of the other, inside a ring of dummies
# (d). The threshold loads (D) take the corners and the stage couplings (c2, c3) sit under an
# A and a T unit.
set kinds {A {g1 ab} T {g1 th} D {th vss} c2 {g2 o1} c3 {g3 o2} d {vss vss}}
set floorplan {
    D  d  d  d  d  d  d  D
    d  T  A  T  A  T  A  d
    d  A  T  A  T  A  T  d
    D  c2 d  d  d  d  c3 D
}
set columns 8

# The stage inputs and the capacitor plates run on m3 trunks left of the rows, each between
# vss trunks. g1 is outermost, so no track of ab or th passes under it and every g1 track
# passes under both. Supplies have full tracks and trunks right of the rows; every other net
# that joins two channels takes a short m3 link near its own stubs.
set left_trunks {vss g1 vss ab vss th vss g2 vss g3 vss o1 vss o2 vss}
set near {g1 g2 g3}
set beside {g1 a}
set jog {a}
set far {ab th}
set rails {vss vdd vddg}
set ports {vdd vss en a t_ref t_lo t_hi pcmp az_sel hi_sel dout}

file mkdir build/layout

units internal
snap internal
drc off
cellname create testcmp
load testcmp

source layout/geometry.tcl

proc measure {cell layers} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load testcmp
    return [lmap v $bbox {u $v}]
}
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [i $x] [i $y]
}

# via1 with its m1 along a vertical stub and its m2 along a track, as in the switch cells
proc stub_via {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    setbox [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint m2
}


# devices
foreach {name model d g s w l} $mos {
    set parts [expr {[dict exists $split $name] ? [dict get $split $name] : 1}]
    dict set device $name [dict create model $model d $d g $g s $s w [expr {double($w) / $parts}] l $l parts $parts]
}

# one kit cell a size, with its diffusion, gate contact and box in its own frame
set cells [dict create]
proc device_cell {name} {
    global device cells
    set dev [dict get $device $name]
    set key [list [dict get $dev model] [dict get $dev w] [dict get $dev l]]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    lassign $key model w l
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]
    set diff [expr {[string index $model 0] eq "n" ? "ndiff,ndiffc" : "pdiff,pdiffc"}]
    lassign [measure $cell $diff] dl db dr dt
    lassign [measure $cell polycont] px1 py1 px2 py2
    lassign [measure $cell m1] -> -> -> mt
    lassign [measure $cell *] bx1 by1 bx2 by2
    set info [dict create cell $cell left $dl bottom $db right $dr top $dt \
        gx [expr {($px1 + $px2) / 2.0}] gy [expr {($py1 + $py2) / 2.0}] m1top $mt btop $by2]
    dict set cells $key $info
    return $info
}

# The contact columns carry li alone, with one mcon where the stub leaves at the bottom.
# With the generator's m1 over each column, the drain and source of the sample switch faced
# each other and, with their stubs, coupled a to the floating ab by 0.7 fF, which moved ab
# as the amplifier reset after the sample.
# The stub of a on the sample switch leaves its contact sideways first, away from the stub of
# ab beside it.
# every stub of a channel lands on its net's track: channel -> list of net and x
set stubs [dict create]
proc add_stub {channel net x} {
    global stubs
    dict lappend stubs $channel $net $x
}
proc channel_nets {channel} {
    global stubs
    set nets {}
    foreach {n x} [dict get $stubs $channel] {lappend nets $n}
    return [lsort -unique $nets]
}
proc net_xs {channel net} {
    global stubs
    return [lmap {n x} [dict get $stubs $channel] {if {$n ne $net} continue; set x}]
}

# rows placed left to right from x0: a gap of 0.6 um between devices, 0.9 um where the
# threshold implant changes and 2 um between segments, for the wells
set pitch3 0.8
set x0 [expr {[llength $left_trunks] * $pitch3 + 1.5}]
set plans {}
foreach row $rows {
    set x $x0
    set placed {}
    set segments {}
    set height 0
    set above 0
    foreach segment $row {
        set last ""
        set seg_left $x
        foreach name $segment {
            set dev [dict get $device $name]
            set info [device_cell $name]
            set model [dict get $dev model]
            if {$last ne ""} {set x [expr {$x + ($model eq $last ? 0.6 : 0.9)}]}
            for {set k 0} {$k < [dict get $dev parts]} {incr k} {
                if {$k} {set x [expr {$x + 0.6}]}
                lappend placed [list $name $x $info]
                set x [expr {$x + [dict get $info right] - [dict get $info left]}]
            }
            set height [expr {max($height, [dict get $info btop] - [dict get $info bottom])}]
            set above [expr {max($above, [dict get $info m1top] - [dict get $info bottom])}]
            set last $model
        }
        lappend segments [list [string index [dict get $device [lindex $segment 0] model] 0] $seg_left $x]
        set x [expr {$x + 2.0}]
    }
    lappend plans [dict create devices $placed segments $segments right [expr {$x - 2.0}] \
        height $height above $above]
}

# stubs of each row: drain on the left contact, source on the right, gate up from its contact,
# and the tap of every segment down at its right end
set k 0
foreach plan $plans {
    foreach p [dict get $plan devices] {
        lassign $p name x info
        set dev [dict get $device $name]
        add_stub sd$k [dict get $dev d] [expr {$x + 0.145 - ([dict get $dev d] in $jog ? 0.6 : 0)}]
        add_stub sd$k [dict get $dev s] [expr {$x + [dict get $info right] - [dict get $info left] - 0.145}]
        add_stub gate$k [dict get $dev g] [expr {$x + [dict get $info gx] - [dict get $info left]}]
    }
    foreach s [dict get $plan segments] {
        lassign $s kind left right
        add_stub sd$k [expr {$kind eq "n" ? "vss" : "vdd"}] [expr {$right + 0.45}]
    }
    incr k
}

# capacitor array: unit columns from x0, and the stubs that each unit row sends down to the
# gap below it, the top plate at the left of the unit and the bottom plate at the right
set ucell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7 l 7]
lassign [measure $ucell metal3] m3x1 m3y1 m3x2 m3y2
lassign [measure $ucell mimcapcontact] tpx1 -> tpx2
set arows [expr {[llength $floorplan] / $columns}]
set column_pitch [expr {$m3x2 - $m3x1 + 1.2}]
proc kind_at {r c} {
    global floorplan columns arows
    return [lindex $floorplan [expr {($arows - 1 - $r) * $columns + $c}]]
}
set top_dx [expr {$tpx1 + 1.0}]
set bottom_dx [expr {$m3x2 - 1.0}]
for {set c 0} {$c < $columns} {incr c} {
    dict set column_x $c [expr {$x0 - $m3x1 + $c * $column_pitch}]
}
for {set r 0} {$r < $arows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set kind [kind_at $r $c]
        lassign [dict get $kinds $kind] top bottom
        set cx [dict get $column_x $c]
        add_stub gap$r $bottom [expr {$cx + $bottom_dx}]
        if {$kind ne "d"} {add_stub gap$r $top [expr {$cx + $top_dx}]}
    }
}
set array_right [expr {[dict get $column_x [expr {$columns - 1}]] + $m3x2}]
set rows_right [tcl::mathfunc::max {*}[lmap p $plans {dict get $p right}]]
set right_edge [expr {max($rows_right, $array_right) + 1.0}]

# trunks: the left ones as listed, the supplies right of the rows and the array
set trunks {}
set k 0
foreach n $left_trunks {lappend trunks [list $n [expr {0.6 + $k * $pitch3}]]; incr k}
set k 0
foreach n $rails {lappend trunks [list $n [expr {$right_edge + 1.0 + $k * $pitch3}]]; incr k}
proc trunk_xs {n} {
    global trunks
    return [lmap t $trunks {if {[lindex $t 0] ne $n} continue; lindex $t 1}]
}
set left_nets [lsort -unique [lmap n $left_trunks {if {$n eq "vss"} continue; set n}]]
set rail_span [list [tcl::mathfunc::min {*}[trunk_xs vss]] [tcl::mathfunc::max {*}[trunk_xs vss]]]


# channels bottom up, and an m3 link for every other net found in more than one of them,
# placed near the middle of its stubs and 0.8 um clear of every link beside it. No link
# passes over the stages, whose input tracks a crossing would couple to a clock or select.
set link_min {}
foreach plan $plans {
    set edge [expr {$x0 + 0.5}]
    foreach p [dict get $plan devices] {
        lassign $p name x info
        set dev [dict get $device $name]
        if {[llength [lmap t {d g s} {if {[dict get $dev $t] ni $near} continue; set t}]]} {
            set edge [expr {max($edge, $x + [dict get $info right] - [dict get $info left] + 1.5)}]
        }
    }
    lappend link_min $edge $edge
}
set channels {}
for {set k 0} {$k < [llength $plans]} {incr k} {lappend channels sd$k gate$k}
for {set r 0} {$r < $arows} {incr r} {lappend channels gap$r}
set found [dict create]
set k 0
foreach channel $channels {
    foreach n [channel_nets $channel] {dict lappend found $n $k}
    incr k
}
set links {}
set link_x [dict create]
dict for {n where} $found {
    if {$n in $rails || $n in $left_nets || [llength $where] < 2} continue
    set xs [lsort -real [concat {*}[lmap k $where {net_xs [lindex $channels $k] $n}]]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set lo [tcl::mathfunc::min {*}$where]
    set hi [tcl::mathfunc::max {*}$where]
    set xmin [tcl::mathfunc::max {*}[lrange [concat $link_min [lrepeat $arows 0]] $lo $hi]]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + 0.35 + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.4}]
        if {$x < $xmin || $x > $rows_right} continue
        set clear 1
        foreach l $links {
            lassign $l -> xl l1 l2
            if {$l1 <= $hi && $l2 >= $lo && abs($xl - $x) < 0.8} {set clear 0; break}
        }
        if {$clear} break
    }
    if {!$clear} {error "no room for the link of $n"}
    lappend links [list $n $x $lo $hi]
    dict set link_x $n $x
}


# tracks of each channel, from the devices out: each near net with a vss beyond it, the other
# nets packed by their spans, the supplies, then each far net behind a vss. The array gaps
# put g1 midway between ab and th, and every track of a gap runs its full width.
proc span {channel n} {
    global link_x rail_span right_edge
    set xs [net_xs $channel $n]
    if {$n in $::rails} {return [list [lindex $rail_span 0] [expr {$right_edge + 1.0 + ([llength $::rails] - 1) * $::pitch3}]]}
    lappend xs {*}[trunk_xs $n]
    if {[dict exists $link_x $n]} {lappend xs [dict get $link_x $n]}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set pitch2 0.6
set tracks [dict create]
foreach channel $channels {
    set nets [channel_nets $channel]
    set order {}
    if {[string match gap* $channel]} {
        if {"g1" in $nets} {
            set order {vss ab vss g1 vss th vss}
        } else {
            set order {vss}
            foreach n $nets {if {$n ne "vss"} {lappend order $n vss}}
        }
        set gap_xs [concat {*}[lmap n $nets {span $channel $n}]]
        set full [list [tcl::mathfunc::min {*}$gap_xs] [expr {[tcl::mathfunc::max {*}$gap_xs] + 1.0}]]
        dict set tracks $channel [lmap n $order {list $n {*}$full}]
        continue
    }
    set shared {}
    foreach n $near {
        if {$n ni $nets} continue
        set entry [list [list $n {*}[span $channel $n]]]
        if {[dict exists $beside $n] && [dict get $beside $n] in $nets} {
            set other [dict get $beside $n]
            lappend entry [list $other {*}[span $channel $other]]
            lappend shared $other
            if {[lindex $entry 0 2] + 0.6 > [lindex $entry 1 1]} {error "$n and $other overlap in $channel"}
        }
        lappend order $entry [list vss {*}$rail_span]
    }
    set packed {}
    set rest [lmap n $nets {if {$n in [concat $near $far $rails $shared]} continue; list $n {*}[span $channel $n]}]
    foreach item [lsort -real -index 1 $rest] {
        set placed 0
        for {set t 0} {$t < [llength $packed]} {incr t} {
            if {[lindex $packed $t end 2] + 0.6 < [lindex $item 1]} {
                lset packed $t [concat [lindex $packed $t] [list $item]]
                set placed 1
                break
            }
        }
        if {!$placed} {lappend packed [list $item]}
    }
    foreach group $packed {lappend order $group}
    foreach n {vdd vddg vss} {if {$n in $nets} {lappend order [list $n {*}[span $channel $n]]}}
    foreach n $far {if {$n in $nets} {lappend order [list vss {*}$rail_span] [list $n {*}[span $channel $n]]}}
    if {[llength $order] && [lindex $order end 0 0] in $far} {lappend order [list vss {*}$rail_span]}
    dict set tracks $channel $order
}

# a track entry is one or more {net x1 x2}; each net of a channel gets the y of its track
proc entries {item} {
    if {[llength [lindex $item 0]] == 1} {return [list $item]}
    return $item
}


# vertical stack, bottom up: per row its sd channel, its first track over the li of the tap
# strip to keep the stubs short, the devices and its gate channel, then the
# gap under each unit row of the array. Every m3 of another net keeps 1.34 um from a unit's
# capm (capm.11), which sets the via3 of a top plate and the gap heights.
set y 0.0
set row_y {}
set unit_y {}
set net_y [dict create]
set k 0
foreach plan $plans {
    set order [dict get $tracks sd$k]
    set top [expr {$y + ([llength $order] - 1) * $pitch2}]
    set t 0
    foreach item $order {
        foreach e [entries $item] {dict lappend net_y sd$k,[lindex $e 0] [expr {$top - $t * $pitch2}]}
        incr t
    }
    set y0 [expr {$top + 0.6}]
    lappend row_y $y0
    set order [dict get $tracks gate$k]
    set bottom [expr {$y0 + [dict get $plan above] + 0.6}]
    set t 0
    foreach item $order {
        foreach e [entries $item] {dict lappend net_y gate$k,[lindex $e 0] [expr {$bottom + $t * $pitch2}]}
        incr t
    }
    set y [expr {$bottom + ([llength $order] - 1) * $pitch2 + 0.9}]
    incr k
}
for {set r 0} {$r < $arows} {incr r} {
    set order [dict get $tracks gap$r]
    set top [expr {$y + ([llength $order] - 1) * $pitch2}]
    set t 0
    foreach item $order {
        dict lappend net_y gap$r,[lindex $item 0] [expr {$top - $t * $pitch2}]
        incr t
    }
    dict set gap_bottom $r [expr {$y - 0.2}]
    set cy [expr {$top + 2.0 - $m3y1}]
    lappend unit_y $cy
    set y [expr {$cy + $m3y2 + 1.6}]
}
# the first track of a net in a channel, where its stubs land
proc track_y {channel n} {
    global net_y
    return [lindex [dict get $net_y $channel,$n] 0]
}


# device rows
set k 0
foreach plan $plans {
    set y0 [lindex $row_y $k]
    foreach p [dict get $plan devices] {
        lassign $p name x info
        set dev [dict get $device $name]
        set ox [expr {$x - [dict get $info left]}]
        set oy [expr {$y0 - [dict get $info bottom]}]
        place [dict get $info cell] $ox $oy
        set width [expr {[dict get $info right] - [dict get $info left]}]
        foreach xs [list [expr {$x + 0.145}] [expr {$x + $width - 0.145}]] n [list [dict get $dev d] [dict get $dev s]] {
            setbox [expr {$xs - 0.085}] [expr {$y0 + 0.1}] [expr {$xs + 0.085}] [expr {$y0 + 0.27}]
            sky130::mcon_draw vert
            set yt [track_y sd$k $n]
            if {$n in $jog} {
                hwire m1 [expr {$y0 + 0.185}] [expr {$xs - 0.73}] [expr {$xs + 0.13}] 0.26
                set xs [expr {$xs - 0.6}]
            }
            vwire m1 $xs [expr {$yt - 0.18}] [expr {$y0 + 0.33}] 0.26
            stub_via $xs $yt
        }
        set xg [expr {$ox + [dict get $info gx]}]
        set yt [track_y gate$k [dict get $dev g]]
        vwire m1 $xg [expr {$oy + [dict get $info gy]}] [expr {$yt + 0.18}] 0.26
        stub_via $xg $yt
    }

    # tap strip under each segment, in li, with one contact down to vss or vdd at its right end
    set ytap [expr {$y0 - 0.6}]
    foreach s [dict get $plan segments] {
        lassign $s kind left right
        lassign [expr {$kind eq "n" ? {psd psc vss} : {nsd nsc vdd}}] tap tapc rail
        set x1 [expr {$left - 0.2}]
        set x2 [expr {$right + 0.7}]
        rect $tap $x1 [expr {$ytap - 0.085}] $x2 [expr {$ytap + 0.085}]
        setbox [expr {($x1 + $x2) / 2.0}] $ytap [expr {($x1 + $x2) / 2.0}] $ytap
        sky130::draw_contact [expr {$x2 - $x1 - 0.77}] 0 0 0.08 0.17 $tap $tapc li horz
        rect li $x1 [expr {$ytap - 0.085}] $x2 [expr {$ytap + 0.085}]
        set xl [expr {$right + 0.45}]
        setbox [expr {$xl - 0.085}] [expr {$ytap - 0.085}] [expr {$xl + 0.085}] [expr {$ytap + 0.085}]
        sky130::mcon_draw horz
        set yt [track_y sd$k $rail]
        vwire m1 $xl [expr {$yt - 0.18}] [expr {$ytap + 0.115}] 0.26
        stub_via $xl $yt
        if {$kind eq "p"} {
            rect nwell [expr {$left - 0.5}] [expr {$ytap - 0.45}] [expr {$right + 0.9}] \
                [expr {$y0 + [dict get $plan height] + 0.1}]
        }
    }
    incr k
}


# capacitor units. Every stub runs the full height of its gap, past its own track, so that each
# unit's top plate crosses the ab and the th track and each bottom plate crosses the g1 track.
set top_via_dy [expr {$m3y1 - 1.35}]
for {set r 0} {$r < $arows} {incr r} {
    set cy [lindex $unit_y $r]
    set ylow [dict get $gap_bottom $r]
    for {set c 0} {$c < $columns} {incr c} {
        set cx [dict get $column_x $c]
        set kind [kind_at $r $c]
        lassign [dict get $kinds $kind] top bottom
        place $ucell $cx $cy
        set xb [expr {$cx + $bottom_dx}]
        vwire m3 $xb $ylow [expr {$cy + $m3y1 + 0.3}] 0.5
        via 2 $xb [track_y gap$r $bottom]
        if {$kind eq "d"} {
            # dummy top plate tied to its own bottom-plate contact
            rect m4 [expr {$cx + $tpx2 - 0.2}] [expr {$cy - 1.0}] [expr {$cx + $m3x2 - 0.1}] [expr {$cy + 1.0}]
            continue
        }
        set xt [expr {$cx + $top_dx}]
        set yv [expr {$cy + $top_via_dy}]
        vwire m4 $xt [expr {$yv - 0.25}] [expr {$cy + $m3y1 + 1.0}] 0.5
        via 3 $xt $yv
        vwire m3 $xt $ylow [expr {$yv + 0.2}] 0.4
        via 2 $xt [track_y gap$r $top]
    }
}


# channel tracks on m2, each with a via2 on every trunk and link of its net
set reach [dict create]
foreach channel $channels {
    foreach key [dict keys $net_y $channel,*] {
        set n [lindex [split $key ,] 1]
        set count 0
        foreach item [dict get $tracks $channel] {
            foreach e [entries $item] {
                if {[lindex $e 0] ne $n} continue
                lassign $e -> x1 x2
                set yt [lindex [dict get $net_y $key] $count]
                incr count
                hwire m2 $yt [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] 0.3
                set xs [trunk_xs $n]
                if {[dict exists $link_x $n]} {lappend xs [dict get $link_x $n]}
                foreach xv $xs {
                    if {$xv < $x1 - 0.01 || $xv > $x2 + 0.01} continue
                    via 2 $xv $yt
                    dict lappend reach $n,$xv $yt
                }
            }
        }
    }
}

# m3 trunks and links from their lowest track to their highest
foreach t [concat $trunks [lmap l $links {lrange $l 0 1}]] {
    lassign $t n x
    if {![dict exists $reach $n,$x]} continue
    set ys [dict get $reach $n,$x]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.25, $y1 + 1.0)}]
    vwire m3 $x $y1 $y2 [expr {$n in $rails || $n in $left_trunks ? 0.4 : 0.3}]
    if {$n in $rails} {dict set port_box $n [list [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 0.4}]]}
}


# ports, in the order of the symbol: the supplies on their trunks, the others on the left end
# of their lowest track
set index 1
foreach n $ports {
    if {[dict exists $port_box $n]} {
        lassign [dict get $port_box $n] x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        label $n c metal3
    } else {
        set key [lindex [lsort [dict keys $net_y *,$n]] 0]
        set channel [lindex [split $key ,] 0]
        foreach item [dict get $tracks $channel] {
            foreach e [entries $item] {if {[lindex $e 0] eq $n} {set x1 [lindex $e 1]}}
        }
        set yt [lindex [dict get $net_y $key] 0]
        setbox [expr {$x1 - 0.25}] [expr {$yt - 0.15}] [expr {$x1 + 0.15}] [expr {$yt + 0.15}]
        label $n c metal2
    }
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "testcmp %.2f x %.2f um, %d transistors, %d capacitor units" [u [expr {$bx2 - $bx1}]] \
    [u [expr {$by2 - $by1}]] [llength [concat {*}[lmap p $plans {dict get $p devices}]]] [expr {$arows * $columns}]]
gds write build/layout/testcmp.gds
quit -noprompt
