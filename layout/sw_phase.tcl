# s_pd, s_set, s_r_out, s_r_cm, s_d_cm and the test-mode steering gates
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_phase.tcl

set cell sw_phase
set nfet {3 1}
set pfet {8 1}
source layout/switch.tcl
