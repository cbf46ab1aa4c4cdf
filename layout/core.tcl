# majlo core, the ota and cap_array cells with the bus wiring between them
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set bus_order {vss x vss j vss d r s1 out}
set pitch4 0.7
set width3 0.4
set width4 0.4

file mkdir build/layout

units internal
snap internal
drc off
gds read build/layout/ota.gds
gds read build/layout/cap_array.gds
cellname create core
load core

source layout/geometry.tcl
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [i $x] [i $y]]
}
proc port_box {cell name} {
    load $cell
    select top cell
    findlabel $name
    set bbox [box values]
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
set bus_y {}
set k 0
foreach n $bus_order {lappend bus_y [expr {-$k * $pitch4}]; incr k}
proc bus_rows {n} {
    global bus_order bus_y
    return [lmap k [lsearch -all $bus_order $n] {lindex $bus_y $k}]
}


# the ota at the origin with its trunk of m3 tracks at its right edge, the array right of it
place ota 0 0
set trunk_right [lindex [port_box ota vss] 2]
foreach n {vdd ibias inp inn out vss} {
    dict set ota_port $n [port_box ota $n]
}
proc track_x {n} {
    global ota_port
    lassign [dict get $ota_port $n] x1 -> x2
    return [expr {($x1 + $x2) / 2.0}]
}
place cap_array $trunk_right 0
foreach n {j x d r out s1 vss} {
    dict set array_port $n [lmap v [port_box cap_array $n] offset [list $trunk_right 0 $trunk_right 0] {
        expr {$v + $offset}
    }]
}

# cgn and cgp of the ota sit right of the trunk, above the array
load ota
select top cell
expand
box values -1000000 -1000000 1000000 1000000
select clear
select area mimcap
set ota_mim_bottom [u [lindex [select bbox] 1]]
select clear
load core
set array_top [lindex [cellbox cap_array] 3]
if {$ota_mim_bottom - $array_top < 3.0} {error "the array runs into cgn"}
set ylow [expr {[tcl::mathfunc::min {*}$bus_y] - 0.3}]
if {abs($ylow - [lindex [dict get $ota_port vss] 1]) > 0.001} {error "the ota's trunk does not end at the bus"}


# the inn track down to the x row, and the x, vss and out rows from the trunk to the array
set x [track_x inn]
set y [lindex [bus_rows x] 0]
vwire m3 $x [expr {$y - 0.3}] [lindex [dict get $ota_port inn] 3] $width3
via 3 $x $y
dict set bus_start x [expr {$x - 0.3}]
dict set bus_start vss [expr {[track_x vss] - 0.3}]
# the out row, lowest of the bus, reaches left to just short of the oa track
dict set bus_start out [expr {[track_x out] + 0.5}]
foreach n {x vss out} {
    set x2 [lindex [dict get $array_port $n] 2]
    foreach y [bus_rows $n] {hwire m4 $y [dict get $bus_start $n] $x2 $width4}
}


# ports: the array's on its own port boxes, x, vss and out where the rows leave the trunk,
# and vdd, ibias, vcm_q and oa on the ota's port boxes
set ports {}
foreach n {j d r s1} {
    lappend ports [list $n metal4 {*}[dict get $array_port $n]]
}
foreach n {x vss out} {
    set x [dict get $bus_start $n]
    set y [lindex [bus_rows $n] 0]
    lappend ports [list $n metal4 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]]
}
foreach {n pin} {vdd vdd ibias ibias vcm_q inp oa out} {
    lappend ports [list $n metal3 {*}[dict get $ota_port $pin]]
}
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
puts [format "core %.2f x %.2f um" [u [expr {$bx2 - $bx1}]] [u [expr {$by2 - $by1}]]]
gds write build/layout/core.gds
quit -noprompt
