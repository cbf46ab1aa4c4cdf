# s_ug, x on the outer pfet diffusions (b)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_ug.tcl

set cell sw_ug
set low_coupling 1
set shield 1
set nfet {1.2 1}
set pfet {14 2}
source layout/switch.tcl
