# dummy of s_d_cm on d
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_d_dummy.tcl

set cell sw_d_dummy
set nfet {1.5 1}
set pfet {3.5 1}
source layout/switch.tcl
