# dummy of s_ug on x
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_ug_dummy.tcl

set cell sw_ug_dummy
set nfet {0.6 1}
set pfet {7 1}
source layout/switch.tcl
