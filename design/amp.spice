* majlo amplifier: core, phase switches and test-mode steering

.subckt amp vdd vss ibias vcm_q vcm_s pd set t_set t_pdlo t_pdhi out
+ p1 p1b p1e p1eb p2 p2b pdx pdxb pj pjb pug pugb
+ pdn pdnb pdlo pdlob pdhi pdhib setn setnb sett settb
xcore vdd vss ibias vcm_q j x d r out out s1 core

* input side
xs_pd s1 pdsel p1 p1b vdd vss sw_phase
xs_set s1 setsel p2 p2b vdd vss sw_phase

* first step and offset storage
* s_j nfet and pfet in balance for its charge on j at the skewed corners
xs_j j vcm_s pj pjb vdd vss sw_j
xs_r_out r out p1 p1b vdd vss sw_phase
xs_r_cm r vcm_s p2 p2b vdd vss sw_phase

* second step; the dummy on d takes back the charge of s_d_cm, its pfet trimmed to 3.5 um on the tgate bench
xs_d_cm d vcm_s p1e p1eb vdd vss sw_phase
xs_d_cm_dummy d d p1eb p1e vdd vss sw_d_dummy

* x switches: pfets in the 5 and 7 um bins, which leak far less than the 3 um bin
* the pfet junctions on x balance the nfet junctions at 85 C, so s_ug has x on its outer diffusions and s_dx on its middle ones
* reset; the half-size dummy on x takes back most of the charge of s_ug before the hold
xs_ug out x pug pugb vdd vss sw_ug
xs_ug_dummy x x pugb pug vdd vss sw_ug_dummy

* s_dx opens last and freezes x; its dummy nfet is trimmed to 1.05 um on the tgate bench with x and d floating
xs_dx x d pdx pdxb vdd vss sw_dx
xs_dx_dummy x x pdxb pdx vdd vss sw_dx_dummy

* test-mode steering, selects change only while their phase switch is open
xt_pd pdsel pd pdn pdnb vdd vss sw_phase
xt_pdlo pdsel t_pdlo pdlo pdlob vdd vss sw_phase
xt_pdhi pdsel t_pdhi pdhi pdhib vdd vss sw_phase
xt_set setsel set setn setnb vdd vss sw_phase
xt_sett setsel t_set sett settb vdd vss sw_phase
.ends amp
