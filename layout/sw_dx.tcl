# s_dx, x on the middle diffusions (a)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_dx.tcl

set cell sw_dx
set nfet {2 2}
set pfet {10 2}
source layout/switch.tcl
