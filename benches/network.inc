* the core wiring of amp with the probe between the ota output oa and out
.subckt loopnet vdd vss ibias vcm_q vcm_s oa out p1 p1b p2 p2b pj pjb pdx pdxb pug pugb x j d r s1
xcore vdd vss ibias ota_in j x d r oa out s1 core
vota_e ota_in vcm_q dc 0 ac {ota_ac}
iset vss set 50u
ipd vss pd 50u
cpd pd vss 2p
xshunt pd set vss shunts
xs_pd s1 pd p1 p1b vdd vss sw_phase
xs_set s1 set p2 p2b vdd vss sw_phase
xs_j j vcm_s pj pjb vdd vss sw_j
xs_r_out r out p1 p1b vdd vss sw_phase
xs_r_cm r vcm_s p2 p2b vdd vss sw_phase
xs_d_cm d vcm_s p1 p1b vdd vss sw_phase
xs_d_cm_dummy d d p1b p1 vdd vss sw_d_dummy
xs_ug out x pug pugb vdd vss sw_ug
xs_ug_dummy x x pugb pug vdd vss sw_ug_dummy
xs_dx x d pdx pdxb vdd vss sw_dx
xs_dx_dummy x x pdxb pdx vdd vss sw_dx_dummy

* dc paths for the capacitive loops; idc sets the output level, 1 nA per volt
rdc out x 1e9 noisy=0
rj j vcm_s 1e9 noisy=0
idc vss x {idc}
.ends loopnet

* switch states held at dc: 1 phase 1, 2 phase 2, 3 reset, 4 reset after s_j opened, 5 hold after s_ug opened
.param ph=1 idc=0 ota_ac=0
vp1 p1 0 {ph == 1 ? vdd : 0}
vp1b p1b 0 {ph == 1 ? 0 : vdd}
vp2 p2 0 {ph == 1 ? 0 : vdd}
vp2b p2b 0 {ph == 1 ? vdd : 0}
vpj pj 0 {ph == 2 || ph == 3 ? vdd : 0}
vpjb pjb 0 {ph == 2 || ph == 3 ? 0 : vdd}
vpdx pdx 0 {ph >= 2 ? vdd : 0}
vpdxb pdxb 0 {ph >= 2 ? 0 : vdd}
vpug pug 0 {ph == 3 || ph == 4 ? vdd : 0}
vpugb pugb 0 {ph == 3 || ph == 4 ? 0 : vdd}
