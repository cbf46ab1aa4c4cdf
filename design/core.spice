* majlo core: ota and capacitor array, the part that is drawn

.subckt core vdd vss ibias vcm_q j x d r out s1
xota vdd vss ibias vcm_q x out ota
xcap j x d r out s1 vss cap_array

* estimated wire and bottom-plate loads until the core is drawn
* j carries the bottom plates of co, r those of cb and cs, s1 those of c1 (about 2.5 fF a unit)
cw_j j vss 30f
cw_x x vss 20f
cw_d d vss 15f
cw_out out vss 50f
cw_r r vss 25f
cw_s1 s1 vss 25f
.ends core
