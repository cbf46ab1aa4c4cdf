# dummy of s_dx on x
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_dx_dummy.tcl

set cell sw_dx_dummy
set nfet {1.05 1}
set pfet {5 1}
set trim 1.4
source layout/switch.tcl
