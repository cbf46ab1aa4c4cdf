* the core wiring of amp with the probe between the ota output oa and out
.subckt loopnet vdd vss ibias vcm_q vcm_s oa out p1 p1b p2 p2b pj pjb pdx pdxb pug pugb x j d r s1
xcore vdd vss ibias ota_in j x d r oa out s1 core
vota_e ota_in vcm_q dc 0 ac {ota_ac}
iset vss set 50u
ipd vss pd 50u
cpd pd vss 2p
xshunt pd set vss shunts
xs_pd s1 pd p1 p1b vdd vss tgate wn=3 wp=8
xs_set s1 set p2 p2b vdd vss tgate wn=3 wp=8
xs_j j vcm_s pj pjb vdd vss tgate wn=3.25 wp=5
xs_r_out r out p1 p1b vdd vss tgate wn=3 wp=8
xs_r_cm r vcm_s p2 p2b vdd vss tgate wn=3 wp=8
xs_d_cm d vcm_s p1 p1b vdd vss tgate wn=3 wp=8
xs_d_cm_dummy d d p1b p1 vdd vss tgate wn=1.5 wp=3.5
xs_ug out x pug pugb vdd vss tgate wn=1.2 wp=14 nfp=2
xs_ug_dummy x x pugb pug vdd vss tgate wn=0.6 wp=7
xs_dx x d pdx pdxb vdd vss tgate wn=2 wp=10 nfn=2 nfp=2
xs_dx_dummy x x pdxb pdx vdd vss tgate wn=1.05 wp=5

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
