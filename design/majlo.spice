* majlo top level

.subckt majlo vdd vss clk ibias pd set vref out
+ ten tenb pdn pdnb pdlo pdlob pdhi pdhib setn setnb sett settb az_sel hi_sel dout p1
xamp vdd vss ibias vcm_q vcm_s pd set t_set t_pdlo t_pdhi out
+ p1 p1b p1e p1eb p2 p2b pdx pdxb pj pjb pug pugb
+ pdn pdnb pdlo pdlob pdhi pdhib setn setnb sett settb amp
* p1 leaves unbuffered as the sequencer clock, so its load adds to that of the phase switches
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b pdx pdxb pj pjb pug pugb pcmp pcmpb clkgen
xvcm vdd vss vcm_q vcm_s vcm_gen
xshunt pd set vss shunts

* production test
xladder vref vss ten tenb t_set t_pdlo t_pdhi t_ref t_lo t_hi ladder
xcmp vdd vss ten out t_ref t_lo t_hi pcmp az_sel hi_sel dout testcmp
.ends majlo
