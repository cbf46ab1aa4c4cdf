# majlo clock generator
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clkgen.tcl

# transistors, as in design/clkgen.sch
#   name          model      drain       gate        source      w     l
set mos {
    mn_clk_inv     nfet_01v8  clk_inv     clk         vss         0.42  0.15
    mp_clk_inv     pfet_01v8  clk_inv     clk         vdd         0.84  0.15
    mn_clk_buf     nfet_01v8  clk_buf     clk_inv     vss         0.84  0.15
    mp_clk_buf     pfet_01v8  clk_buf     clk_inv     vdd         1.68  0.15
    mn_clk_bufb    nfet_01v8  clk_bufb    clk_buf     vss         0.42  0.15
    mp_clk_bufb    pfet_01v8  clk_bufb    clk_buf     vdd         0.84  0.15
    mn_clk_dly1    nfet_01v8  clk_dly1    clk_buf     vss         0.42  6
    mp_clk_dly1    pfet_01v8  clk_dly1    clk_buf     vdd         0.84  6
    mn_clk_dly2    nfet_01v8  clk_dly2    clk_dly1    vss         0.42  6
    mp_clk_dly2    pfet_01v8  clk_dly2    clk_dly1    vdd         0.84  6
    mn_clk_dlyb    nfet_01v8  clk_dlyb    clk_dly2    vss         0.42  6
    mp_clk_dlyb    pfet_01v8  clk_dlyb    clk_dly2    vdd         0.84  6
    mn_clk_late    nfet_01v8  clk_late    clk_dlyb    vss         0.84  0.15
    mp_clk_late    pfet_01v8  clk_late    clk_dlyb    vdd         1.68  0.15
    mn_clk_lateb   nfet_01v8  clk_lateb   clk_late    vss         0.42  0.15
    mp_clk_lateb   pfet_01v8  clk_lateb   clk_late    vdd         0.84  0.15
    mn_cmp_tail    nfet_01v8  cmp_tail    vdd         vss         0.42  8
    mn_cmp_a       nfet_01v8  cmp_mirror  ramp        cmp_tail    1     1
    mn_cmp_b       nfet_01v8  cmp_out     rampb       cmp_tail    1     1
    mp_cmp_a       pfet_01v8  cmp_mirror  cmp_mirror  vdd         1     1
    mp_cmp_b       pfet_01v8  cmp_out     cmp_mirror  vdd         1     1
    mn_ramp_det    nfet_01v8  ramp_det    cmp_out     vss         0.42  0.5
    mp_ramp_det    pfet_01v8  ramp_det    cmp_out     vdd         0.84  0.5
    mn_late        nfet_01v8  late        ramp_det    vss         0.42  0.15
    mp_late        pfet_01v8  late        ramp_det    vdd         0.84  0.15
    mn_lateb_a     nfet_01v8  lateb       clk_late    net7        0.84  0.15
    mn_lateb_b     nfet_01v8  net7        late        vss         0.84  0.15
    mp_lateb_a     pfet_01v8  lateb       clk_late    vdd         0.84  0.15
    mp_lateb_b     pfet_01v8  lateb       late        vdd         0.84  0.15
    mn_hold_a      nfet_01v8  hold_nand   clk_late    net8        0.84  0.15
    mn_hold_b      nfet_01v8  net8        hold_end    vss         0.84  0.15
    mp_hold_a      pfet_01v8  hold_nand   clk_late    vdd         0.84  0.15
    mp_hold_b      pfet_01v8  hold_nand   hold_end    vdd         0.84  0.15
    mn_req_a       nfet_01v8  req_b       clk_late    net9        0.84  0.15
    mn_req_b       nfet_01v8  net9        pdxb_late   vss         0.84  0.15
    mp_req_a       pfet_01v8  req_b       clk_late    vdd         0.84  0.15
    mp_req_b       pfet_01v8  req_b       pdxb_late   vdd         0.84  0.15
    mn_req         nfet_01v8  req         req_b       vss         0.42  0.15
    mp_req         pfet_01v8  req         req_b       vdd         0.84  0.15
    mp_p1e_a       pfet_01v8  net10       req_b       vdd         1.68  0.15
    mp_p1e_b       pfet_01v8  p1e_int     p2_late     net10       1.68  0.15
    mn_p1e_a       nfet_01v8  p1e_int     req_b       vss         0.42  0.15
    mn_p1e_b       nfet_01v8  p1e_int     p2_late     vss         0.42  0.15
    mp_p1_a        pfet_01v8  net11       p1e_int     vdd         1.68  0.15
    mp_p1_b        pfet_01v8  p1_nor      p1e_late    net11       1.68  0.15
    mn_p1_a        nfet_01v8  p1_nor      p1e_int     vss         0.42  0.15
    mn_p1_b        nfet_01v8  p1_nor      p1e_late    vss         0.42  0.15
    mp_p2_a        pfet_01v8  net12       req         vdd         1.68  0.15
    mp_p2_b        pfet_01v8  p2_int      p1_late     net12       1.68  0.15
    mn_p2_a        nfet_01v8  p2_int      req         vss         0.42  0.15
    mn_p2_b        nfet_01v8  p2_int      p1_late     vss         0.42  0.15
    mn_pcmp_a      nfet_01v8  pcmp_nand   p2_int      net13       0.84  0.15
    mn_pcmp_b      nfet_01v8  net13       clk_bufb    vss         0.84  0.15
    mp_pcmp_a      pfet_01v8  pcmp_nand   p2_int      vdd         0.84  0.15
    mp_pcmp_b      pfet_01v8  pcmp_nand   clk_bufb    vdd         0.84  0.15
    mn_pdx_a       nfet_01v8  pdx_nand    p2_int      net14       0.84  0.15
    mn_pdx_b       nfet_01v8  net14       hold_nand   vss         0.84  0.15
    mp_pdx_a       pfet_01v8  pdx_nand    p2_int      vdd         0.84  0.15
    mp_pdx_b       pfet_01v8  pdx_nand    hold_nand   vdd         0.84  0.15
    mn_pj_a        nfet_01v8  pj_nand     p2_int      net15       0.84  0.15
    mn_pj_b        nfet_01v8  net15       lateb       vss         0.84  0.15
    mp_pj_a        pfet_01v8  pj_nand     p2_int      vdd         0.84  0.15
    mp_pj_b        pfet_01v8  pj_nand     lateb       vdd         0.84  0.15
    mp_pug_a       pfet_01v8  net16       clk_lateb   vdd         2.52  0.15
    mp_pug_b       pfet_01v8  net17       pcmp_late   net16       2.52  0.15
    mp_pug_c       pfet_01v8  pug_int     ug_end      net17       2.52  0.15
    mn_pug_a       nfet_01v8  pug_int     clk_lateb   vss         0.42  0.15
    mn_pug_b       nfet_01v8  pug_int     pcmp_late   vss         0.42  0.15
    mn_pug_c       nfet_01v8  pug_int     ug_end      vss         0.42  0.15
    mn_p1_late1    nfet_01v8  p1_late1    p1          vss         0.42  3
    mp_p1_late1    pfet_01v8  p1_late1    p1          vdd         0.84  3
    mn_p1_late2    nfet_01v8  p1_late     p1_late1    vss         0.42  3
    mp_p1_late2    pfet_01v8  p1_late     p1_late1    vdd         0.84  3
    mn_p2_late1    nfet_01v8  p2_late1    p2          vss         0.42  3
    mp_p2_late1    pfet_01v8  p2_late1    p2          vdd         0.84  3
    mn_p2_late2    nfet_01v8  p2_late     p2_late1    vss         0.42  3
    mp_p2_late2    pfet_01v8  p2_late     p2_late1    vdd         0.84  3
    mn_p1e_late1   nfet_01v8  p1e_late1   p1e         vss         0.42  2.5
    mp_p1e_late1   pfet_01v8  p1e_late1   p1e         vdd         0.84  2.5
    mn_p1e_late2   nfet_01v8  p1e_late    p1e_late1   vss         0.42  2.5
    mp_p1e_late2   pfet_01v8  p1e_late    p1e_late1   vdd         0.84  2.5
    mn_hold1       nfet_01v8  hold1       ug_end      vss         0.42  7
    mp_hold1       pfet_01v8  hold1       ug_end      vdd         0.84  7
    mn_hold2       nfet_01v8  hold2       hold1       vss         0.42  7
    mp_hold2       pfet_01v8  hold2       hold1       vdd         0.84  7
    mn_hold3       nfet_01v8  hold3       hold2       vss         0.42  7
    mp_hold3       pfet_01v8  hold3       hold2       vdd         0.84  7
    mn_hold4       nfet_01v8  hold_end    hold3       vss         0.42  7
    mp_hold4       pfet_01v8  hold_end    hold3       vdd         0.84  7
    mn_pcmp_late1  nfet_01v8  pcmp_late1  pcmp        vss         0.42  3
    mp_pcmp_late1  pfet_01v8  pcmp_late1  pcmp        vdd         0.84  3
    mn_pcmp_late2  nfet_01v8  pcmp_late   pcmp_late1  vss         0.42  3
    mp_pcmp_late2  pfet_01v8  pcmp_late   pcmp_late1  vdd         0.84  3
    mn_pdxb_late1  nfet_01v8  pdxb_late1  pdxb        vss         0.42  3
    mp_pdxb_late1  pfet_01v8  pdxb_late1  pdxb        vdd         0.84  3
    mn_pdxb_late2  nfet_01v8  pdxb_late   pdxb_late1  vss         0.42  3
    mp_pdxb_late2  pfet_01v8  pdxb_late   pdxb_late1  vdd         0.84  3
    mn_ug_end1     nfet_01v8  ug_end1     pjb         vss         0.42  4.5
    mp_ug_end1     pfet_01v8  ug_end1     pjb         vdd         0.84  4.5
    mn_ug_end2     nfet_01v8  ug_end2     ug_end1     vss         0.42  4.5
    mp_ug_end2     pfet_01v8  ug_end2     ug_end1     vdd         0.84  4.5
    mn_ug_end3     nfet_01v8  ug_end3     ug_end2     vss         0.42  4.5
    mp_ug_end3     pfet_01v8  ug_end3     ug_end2     vdd         0.84  4.5
    mn_ug_end4     nfet_01v8  ug_end      ug_end3     vss         0.42  4.5
    mp_ug_end4     pfet_01v8  ug_end      ug_end3     vdd         0.84  4.5
    mn_p1_out      nfet_01v8  p1          p1_nor      vss         1     0.15
    mp_p1_out      pfet_01v8  p1          p1_nor      vdd         2     0.15
    mn_p1b_pre     nfet_01v8  p1b_pre     p1_nor      vss         0.42  0.15
    mp_p1b_pre     pfet_01v8  p1b_pre     p1_nor      vdd         0.84  0.15
    mn_p1b_out     nfet_01v8  p1b         p1b_pre     vss         1     0.15
    mp_p1b_out     pfet_01v8  p1b         p1b_pre     vdd         2     0.15
    mn_p1eb_out    nfet_01v8  p1eb        p1e_int     vss         1     0.15
    mp_p1eb_out    pfet_01v8  p1eb        p1e_int     vdd         2     0.15
    mn_p1e_pre     nfet_01v8  p1e_pre     p1e_int     vss         0.42  0.15
    mp_p1e_pre     pfet_01v8  p1e_pre     p1e_int     vdd         0.84  0.15
    mn_p1e_out     nfet_01v8  p1e         p1e_pre     vss         1     0.15
    mp_p1e_out     pfet_01v8  p1e         p1e_pre     vdd         2     0.15
    mn_p2b_out     nfet_01v8  p2b         p2_int      vss         1     0.15
    mp_p2b_out     pfet_01v8  p2b         p2_int      vdd         2     0.15
    mn_p2_pre      nfet_01v8  p2_pre      p2_int      vss         0.42  0.15
    mp_p2_pre      pfet_01v8  p2_pre      p2_int      vdd         0.84  0.15
    mn_p2_out      nfet_01v8  p2          p2_pre      vss         1     0.15
    mp_p2_out      pfet_01v8  p2          p2_pre      vdd         2     0.15
    mn_pdx_out     nfet_01v8  pdx         pdx_nand    vss         1     0.15
    mp_pdx_out     pfet_01v8  pdx         pdx_nand    vdd         2     0.15
    mn_pdxb_pre    nfet_01v8  pdxb_pre    pdx_nand    vss         0.42  0.15
    mp_pdxb_pre    pfet_01v8  pdxb_pre    pdx_nand    vdd         0.84  0.15
    mn_pdxb_out    nfet_01v8  pdxb        pdxb_pre    vss         1     0.15
    mp_pdxb_out    pfet_01v8  pdxb        pdxb_pre    vdd         2     0.15
    mn_pcmp_out    nfet_01v8  pcmp        pcmp_nand   vss         1     0.15
    mp_pcmp_out    pfet_01v8  pcmp        pcmp_nand   vdd         2     0.15
    mn_pcmpb_pre   nfet_01v8  pcmpb_pre   pcmp_nand   vss         0.42  0.15
    mp_pcmpb_pre   pfet_01v8  pcmpb_pre   pcmp_nand   vdd         0.84  0.15
    mn_pcmpb_out   nfet_01v8  pcmpb       pcmpb_pre   vss         1     0.15
    mp_pcmpb_out   pfet_01v8  pcmpb       pcmpb_pre   vdd         2     0.15
    mn_pj_out      nfet_01v8  pj          pj_nand     vss         1     0.15
    mp_pj_out      pfet_01v8  pj          pj_nand     vdd         2     0.15
    mn_pjb_pre     nfet_01v8  pjb_pre     pj_nand     vss         0.42  0.15
    mp_pjb_pre     pfet_01v8  pjb_pre     pj_nand     vdd         0.84  0.15
    mn_pjb_out     nfet_01v8  pjb         pjb_pre     vss         1     0.15
    mp_pjb_out     pfet_01v8  pjb         pjb_pre     vdd         2     0.15
    mn_pugb_out    nfet_01v8  pugb        pug_int     vss         1     0.15
    mp_pugb_out    pfet_01v8  pugb        pug_int     vdd         2     0.15
    mn_pug_pre     nfet_01v8  pug_pre     pug_int     vss         0.42  0.15
    mp_pug_pre     pfet_01v8  pug_pre     pug_int     vdd         0.84  0.15
    mn_pug_out     nfet_01v8  pug         pug_pre     vss         1     0.15
    mp_pug_out     pfet_01v8  pug         pug_pre     vdd         2     0.15
}

# each ramp resistor is the schematic's four 150 um sections in series, each with its own heads
#   name    ends              w     l    sections
set resistors {
    rramp   clk_late  ramp     0.35  600  4
    rrampb  clk_lateb rampb    0.35  600  4
}
#   name      top    w   l
set ramp_caps {
    cu_ramp   ramp   22  22
    cu_rampb  rampb  22  22
}

# strips bottom to top, named without the mn_ or mp_ of their nmos and pmos. Each strip is an
# nmos row and a pmos row, every pmos over its own nmos, with one m2 channel between them that
# every lead of the strip reaches. The clock enters at the right of the first strip, next to the
# trunk, the ramp and the clk_late and clk_lateb fan-out.
# The p1 and p2 paths are mirrored about the middle of the second strip, and their delay stages
# stand above them in the third.
set strips {
    {pcmpb_out pcmpb_pre pcmp_out pcmp_b pcmp_a req req_b req_a hold_b hold_a hold4 hold3 hold2 hold1
     lateb_b lateb_a late ramp_det cmp_b cmp_a cmp_tail clk_bufb clk_buf clk_inv}
    {p1e_out p1e_pre p1eb_out p1e_b p1e_a p1b_out p1b_pre p1_out p1_b p1_a
     p2_a p2_b p2b_out p2_pre p2_out pj_a pj_b pj_out pjb_pre pjb_out
     ug_end1 ug_end2 ug_end3 ug_end4 pug_a pug_b pug_c pugb_out pug_pre pug_out}
    {p1_late1 p1_late2 p1e_late1 p1e_late2 pcmp_late1 pcmp_late2
     pdx_a pdx_b pdx_out pdxb_pre pdxb_out pdxb_late1 pdxb_late2 p2_late2 p2_late1
     clk_dly1 clk_dly2 clk_dlyb clk_late clk_lateb}
}
set ports {vdd vss clk p1 p1b p1e p1eb p2 p2b pdx pdxb pj pjb pug pugb pcmp pcmpb}

# nets on the m3 trunk right of the rows: the rails, and the ramp ends beside the resistors
set head {clk_late clk_lateb ramp rampb vdd vss}

file mkdir build/layout

units internal
snap internal
drc off
cellname create clkgen
load clkgen

source layout/geometry.tcl

proc measure {cell layers} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    load clkgen
    return [lmap v $bbox {u $v}]
}
proc cellbox {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    load clkgen
    return [lmap v $bbox {u $v}]
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [i $x] [i $y]]
}

foreach {name model drain gate source w l} $mos {
    dict set device $name [dict create model $model d $drain g $gate s $source w $w l $l]
}

# nmos with the gate contact above, pmos with it below, both facing the strip's channel
proc segment {name} {
    global device
    set d [dict get $device $name]
    set model [dict get $d model]
    set n [expr {[string index $model 0] eq "n"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w [dict get $d w] l [dict get $d l] \
        nf 1 guard 0 topc $n botc [expr {!$n}]]
    set diff [expr {$n ? "ndiff,ndiffc" : "pdiff,pdiffc"}]
    lassign [measure $cell $diff] dl db dr dt
    lassign [measure $cell polycont] -> py1 -> py2
    set pad1 [expr {[lindex [measure $cell metal1] 0] - 1.0}]
    load $cell
    box values [i $pad1] [i $py1] [i [expr {-$pad1}]] [i $py2]
    select clear
    select area metal1
    lassign [lmap v [select bbox] {u $v}] mx1 -> mx2
    select clear
    set wells [expr {$n ? {0 0 0 0} : [measure $cell nwell]}]
    load clkgen
    return [dict create cell $cell box [cellbox $cell] top $dt bottom $db mid [expr {($db + $dt) / 2.0}] \
        padm1 [list $mx1 $mx2] well [lindex $wells 1] \
        pad [expr {($py1 + $py2) / 2.0}] padlo $py1 padhi $py2 \
        cx [list [expr {$dl + 0.145}] [expr {$dr - 0.145}]] cnet [list [dict get $d s] [dict get $d d]] \
        gx [expr {($dl + $dr) / 2.0}] gnet [dict get $d g]]
}

# one slot a gate position, as wide as the wider of its nmos and pmos
proc plan_strip {names} {
    global device
    set x 0
    set rows {n {} p {}}
    foreach name $names {
        set segs {}
        set slot 0
        foreach side {n p} {
            if {![dict exists $device m${side}_$name]} continue
            set s [segment m${side}_$name]
            lassign [dict get $s box] bx1 by1 bx2 by2
            dict set segs $side $s
            set slot [expr {max($slot, $bx2 - $bx1)}]
        }
        # an nmos and pmos on different gate nets take their gate leads apart
        set split [expr {[dict size $segs] == 2 && [dict get $segs n gnet] ne [dict get $segs p gnet]}]
        dict for {side s} $segs {
            lassign [dict get $s box] bx1 by1 bx2
            dict set s dx [expr {$x + ($slot - ($bx2 - $bx1)) / 2.0 - $bx1}]
            dict set s goff [expr {$split ? ($side eq "n" ? -0.25 : 0.25) : 0}]
            dict lappend rows $side $s
        }
        set x [expr {$x + $slot + 1.6}]
    }
    return [list [dict get $rows n] [dict get $rows p] [expr {$x - 1.6}]]
}

set pitch2 0.6
set width2 0.4
set pitch3 0.75
set width3 0.4

set plans {}
set width 0
foreach strip $strips {
    lassign [plan_strip $strip] nsegs psegs w
    lappend plans [list $nsegs $psegs]
    set width [expr {max($width, $w)}]
}

set trunk_x0 [expr {$width + 3.0}]
set trunk_x {}
set k 0
foreach n $head {lappend trunk_x [expr {$trunk_x0 + $k * $pitch3}]; incr k}
proc trunk_of {n} {
    global head trunk_x
    return [lindex $trunk_x [lsearch $head $n]]
}

# where each lead meets the channel: a source or drain lead jogs out past the gate contact,
# the pmos drain further, so that it never shares an x with an nmos lead
proc leads {s side} {
    set ox [dict get $s dx]
    set rail [expr {$side eq "n" ? "vss" : "vdd"}]
    set out {}
    lassign [dict get $s cx] cl cr
    lassign [dict get $s padm1] ml mr
    set xl [expr {min($cl - 0.4, $ml - 0.25)}]
    set xr [expr {max($cr + 0.4, $mr + 0.25) + ($side eq "n" ? 0 : 0.5)}]
    foreach cx [list $cl $cr] n [dict get $s cnet] xj [list $xl $xr] {
        if {$n eq $rail} continue
        lappend out [list sd $n [expr {$ox + $cx}] [expr {$ox + $xj}]]
    }
    lappend out [list g [dict get $s gnet] [expr {$ox + [dict get $s gx] + [dict get $s goff]}] {}]
    return $out
}

# every lead, by strip and net
set contacts [dict create]
set level 0
foreach plan $plans {
    foreach segs $plan side {n p} {
        foreach s $segs {
            foreach lead [leads $s $side] {
                lassign $lead kind n x xj
                dict lappend contacts [list $level $n] [expr {$kind eq "sd" ? $xj : $x}]
            }
        }
    }
    incr level
}
set top_level $level

# one m3 column a net that leaves its strip, near the middle of its leads; columns of
# different nets share an x only where their strips do not overlap
set nets [lsort -unique [lmap key [dict keys $contacts] {lindex $key 1}]]
set column [dict create]
set used {}
proc taken {k lo hi} {
    global used
    foreach u $used {
        lassign $u uk ulo uhi
        if {$uk == $k && $ulo <= $hi && $lo <= $uhi} {return 1}
    }
    return 0
}
foreach n $nets {
    set levels [lsort -integer -unique [lmap key [dict keys $contacts [list * $n]] {lindex $key 0}]]
    set lo [lindex $levels 0]
    set hi [expr {$n in $ports && $n ni $head ? $top_level : [lindex $levels end]}]
    if {$n in $head} {
        dict set column $n [trunk_of $n]
    } elseif {$lo != $hi} {
        set xs [lsort -real [concat {*}[lmap key [dict keys $contacts [list * $n]] {dict get $contacts $key}]]]
        set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $pitch3)}]
        # a free column with free neighbours within a few steps, else the nearest free one
        set found 0
        foreach spread {1 0} reach {8 1000} {
            for {set step 0} {$step < $reach} {incr step} {
                set k [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
                if {$k < 1 || $k * $pitch3 > $width - 0.5} continue
                if {[taken $k $lo $hi]} continue
                if {$spread && ([taken [expr {$k - 1}] $lo $hi] || [taken [expr {$k + 1}] $lo $hi])} continue
                set found 1
                break
            }
            if {$found} break
        }
        lappend used [list $k $lo $hi]
        dict set column $n [expr {$k * $pitch3}]
    }
}

foreach n $head {dict set column $n [trunk_of $n]}

# m2 pieces, packed on the fewest tracks of each strip's channel
set track [dict create]
set tracks [dict create]
for {set lv 0} {$lv < $top_level} {incr lv} {
    set pieces {}
    foreach key [dict keys $contacts [list $lv *]] {
        set n [lindex $key 1]
        set xs [dict get $contacts $key]
        if {[dict exists $column $n]} {lappend xs [dict get $column $n]}
        lappend pieces [list $n [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]]
    }
    set ends {}
    foreach p [lsort -real -index 1 $pieces] {
        lassign $p n x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.5 > $x1} {incr t}
        if {$t == [llength $ends]} {lappend ends $x2} else {lset ends $t $x2}
        dict set track [list $lv $n] [list $t $x1 $x2]
    }
    dict set tracks $lv [llength $ends]
}

# a tap strip in li across the row, joined to its rail's trunk at the right end
proc tap_strip {rail y width} {
    global via2_at
    lassign [expr {$rail eq "vss" ? {psd psc} : {nsd nsc}}] tap tapc
    rect $tap -0.885 [expr {$y - 0.085}] [expr {$width + 0.885}] [expr {$y + 0.085}]
    setbox [expr {$width / 2.0}] $y [expr {$width / 2.0}] $y
    sky130::draw_contact [expr {$width + 1.0}] 0 0 0.08 0.17 $tap $tapc li horz
    rect li -0.885 [expr {$y - 0.085}] [expr {$width + 0.885}] [expr {$y + 0.085}]
    set x [expr {$width + 0.6}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via 1 $x $y
    hwire m2 $y [expr {$x - 0.25}] [expr {[trunk_of $rail] + 0.25}] 0.4
    dict lappend via2_at $rail $y
}

# a strip drawn up from y0: vss tap, nmos, channel, pmos, vdd tap; returns its top.
# Sources on a rail drop straight onto their tap in li.
proc draw_strip {plan lv y0 width} {
    global pitch2 width2 track tracks via2_at
    lassign $plan nsegs psegs
    set hn 0
    set above 0
    foreach s $nsegs {
        set hn [expr {max($hn, [dict get $s top] - [dict get $s bottom])}]
        set above [expr {max($above, [dict get $s padhi] - [dict get $s top])}]
    }
    set hp 0
    set below 0
    foreach s $psegs {
        set hp [expr {max($hp, [dict get $s top] - [dict get $s bottom])}]
        set below [expr {max($below, [dict get $s bottom] - [dict get $s padlo])}]
    }
    set ytapn [expr {$y0 + 0.5}]
    set ytopn [expr {$ytapn + 0.7 + $hn}]
    set yc0 [expr {$ytopn + $above + 0.8}]
    set ybotp [expr {$yc0 + ([dict get $tracks $lv] - 1) * $pitch2 + 0.8 + $below}]
    set ytapp [expr {$ybotp + $hp + 0.7}]

    tap_strip vss $ytapn $width
    tap_strip vdd $ytapp $width
    set wellbot [expr {$ybotp - 0.35}]
    foreach s $psegs {set wellbot [expr {min($wellbot, $ybotp - [dict get $s bottom] + [dict get $s well])}]}
    rect nwell -1.2 $wellbot [expr {$width + 1.2}] [expr {$ytapp + 0.5}]

    foreach segs [list $nsegs $psegs] side {n p} {
        foreach s $segs {
            set ox [dict get $s dx]
            set oy [expr {$side eq "n" ? $ytopn - [dict get $s top] : $ybotp - [dict get $s bottom]}]
            place [dict get $s cell] $ox $oy
            set ymid [expr {$oy + [dict get $s mid]}]
            set rail [expr {$side eq "n" ? "vss" : "vdd"}]
            foreach cx [dict get $s cx] n [dict get $s cnet] {
                if {$n eq $rail} {
                    vwire li [expr {$ox + $cx}] [expr {$side eq "n" ? $ytapn : $ytapp}] $ymid 0.17
                }
            }
            foreach lead [leads $s $side] {
                lassign $lead kind n x xj
                set ty [expr {$yc0 + [lindex [dict get $track [list $lv $n]] 0] * $pitch2}]
                if {$kind eq "sd"} {
                    hwire m1 $ymid [expr {min($x, $xj) - 0.1}] [expr {max($x, $xj) + 0.1}] 0.2
                    set x $xj
                    set y1 $ymid
                    set w 0.2
                } else {
                    set y1 [expr {$oy + [dict get $s pad]}]
                    set w 0.26
                }
                vwire m1 $x $y1 [expr {$side eq "n" ? $ty + 0.2 : $ty - 0.2}] $w
                via 1 $x $ty
            }
        }
    }

    dict for {key t} $track {
        lassign $key kl n
        if {$kl != $lv} continue
        lassign $t k x1 x2
        set y [expr {$yc0 + $k * $pitch2}]
        hwire m2 $y $x1 $x2 $width2
        dict lappend via2_at $n $y
    }
    return [expr {$ytapp + 0.5}]
}

set via2_at [dict create]
set ytop 0
set lv 0
foreach plan $plans {
    set ytop [expr {[draw_strip $plan $lv $ytop $width] + 2.0}]
    incr lv
}
set ytop [expr {$ytop - 2.0}]

# ramp resistors right of the trunk, standing, their sections joined in series at alternate ends
# and both ends at the bottom, each led down to an m2 track under the rows to the trunk
set trunk_right [expr {[lindex $trunk_x end] + $width3 / 2.0}]
set res_x [expr {$trunk_right + 1.5}]
set lead_y -0.6
foreach {name end1 end2 w l sections} $resistors {
    set gen "res_high_po_[string map {. p} [format %.2f $w]]"
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen w $w \
        l [expr {round(200.0 * $l / $sections) / 200.0}] nx $sections guard 0]
    lassign [measure $cell metal1] -> -> -> y2
    lassign [measure $cell xhrpoly] p1 -> p2
    lassign [cellbox $cell] bx1 by1 bx2 by2
    set reach [expr {$y2 - 0.6}]
    set step [expr {($p2 - $p1 - $w) / ($sections - 1)}]
    set ox [expr {$res_x - $bx1}]
    set oy [expr {1.0 - $by1}]
    place $cell $ox $oy
    set lines {}
    for {set k 0} {$k < $sections} {incr k} {
        lappend lines [expr {$ox + ($k - ($sections - 1) / 2.0) * $step}]
    }
    for {set k 0} {$k < $sections - 1} {incr k} {
        set y [expr {$oy + ($k % 2 ? -$reach : $reach)}]
        rect m1 [expr {[lindex $lines $k] - 0.125}] [expr {$y - 0.3}] [expr {[lindex $lines [expr {$k + 1}]] + 0.125}] [expr {$y + 0.3}]
    }
    foreach x [list [lindex $lines 0] [lindex $lines end]] n [list $end1 $end2] {
        vwire m1 $x $lead_y [expr {$oy - $reach}] 0.26
        via 1 $x $lead_y
        hwire m2 $lead_y [expr {[trunk_of $n] - 0.25}] [expr {$x + 0.25}] $width2
        dict lappend via2_at $n $lead_y
        set lead_y [expr {$lead_y - $pitch2}]
    }
    set res_x [expr {$res_x + $bx2 - $bx1 + 1.0}]
}

# ramp capacitors right of the resistors, bottom plates on the last trunk track
set cap_y 2.0
set cap_at [dict create]
foreach {name top w l} $ramp_caps {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l ccov 10]
    set c1 [lindex [measure $cell mimcap] 0]
    lassign [measure $cell metal3] p1 p2 -> p4
    set q1 [lindex [measure $cell mimcapcontact] 0]
    set x [expr {$res_x + 1.5 - $c1}]
    set y [expr {$cap_y - $p2}]
    place $cell $x $y
    hwire m3 $y [lindex $trunk_x end] [expr {$x + $p1 + 0.2}] 0.5
    hwire m4 $y [expr {[trunk_of $top] - 0.3}] [expr {$x + $q1 + 0.2}] 0.5
    via 3 [trunk_of $top] $y
    dict lappend cap_at $top $y
    dict lappend cap_at vss $y
    set cap_y [expr {$y + $p4 + 2.0}]
}

# m3 columns, up to the top edge for the ports
dict for {n x} $column {
    set ys [dict get $via2_at $n]
    foreach y $ys {via 2 $x $y}
    if {[dict exists $cap_at $n]} {lappend ys {*}[dict get $cap_at $n]}
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$n in $ports} {set y2 [expr {max($y2, $ytop)}]}
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] $y2 $width3
}

# ports at the top of their columns
set index 1
foreach n $ports {
    set x [dict get $column $n]
    setbox [expr {$x - 0.2}] [expr {$ytop - 0.4}] [expr {$x + 0.2}] $ytop
    label $n c metal3
    port make $index
    incr index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "clkgen %.2f x %.2f um, %d transistors" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]] [dict size $device]]
gds write build/layout/clkgen.gds
quit -noprompt
