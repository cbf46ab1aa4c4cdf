# s_j
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_j.tcl

set cell sw_j
set nfet {3.25 1}
set pfet {5 1}
source layout/switch.tcl
