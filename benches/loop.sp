majlo loop: ota loop gain in phase 1, phase 2 and the unity-gain interval, Tian probe at the ota output

.include ../design/core.spice
.include network.inc

vdd vdd 0 {vdd}
ibias_a vdd ibias_a 10u
ibias_b vdd ibias_b 10u
xvcm_a vdd 0 vcm_q_a vcm_s_a vcm_gen
xvcm_b vdd 0 vcm_q_b vcm_s_b vcm_gen

* two independent copies: a with voltage injection, b with current injection
xa vdd 0 ibias_a vcm_q_a vcm_s_a oa_a out_a p1 p1b p2 p2b pj pjb pdx pdxb pug pugb x_a j_a d_a r_a s1_a loopnet
va oa_a out_a dc 0 ac 1
xb vdd 0 ibias_b vcm_q_b vcm_s_b oa_b out_b p1 p1b p2 p2b pj pjb pdx pdxb pug pugb x_b j_b d_b r_b s1_b loopnet
vb oa_b out_b dc 0 ac 0
ib 0 oa_b dc 0 ac 1

* next stage on out: 1 pF through a phase switch that is closed from the phase-2 start to the clock
* rise (pcmp), so it loads the phase-2 networks alone
vpcmp pcmp 0 {ph == 2 ? vdd : 0}
vpcmpb pcmpb 0 {ph == 2 ? 0 : vdd}
xnext_switch_a out_a next_a pcmp pcmpb vdd 0 sw_phase
xnext_cap_a next_a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xnext_switch_b out_b next_b pcmp pcmpb vdd 0 sw_phase
xnext_cap_b next_b 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* cases: phase 1 and 2 at the low, middle and high output, the reset with s_j closed and after s_j
* opened, and the hold after s_ug opened; idc sets the output level
set phases = ( 1 1 1 2 2 2 3 4 5 )
set currents = ( -0.48n 0 0.48n -0.48n 0 0.48n 0 0 0 )
foreach case 1 2 3 4 5 6 7 8 9
  alterparam ph=$phases[$case]
  alterparam idc=$currents[$case]
  reset
  ac dec 40 1k 2g
  wrdata loop_{$case}.dat v(oa_a) i(va) v(oa_b) i(vb)
end
.endc
.end
