majlo test mode: entry from normal operation, ladder step, both window checks
.include ../design/core.spice
.include ../design/amp.spice
.include ../design/majlo.spice

* supply, clock, bias and reference
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_src clk 1k
ibias vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k

* equal currents before entry
iset 0 set 50u
ipd 0 pd 50u
cpd pd 0 2p

* selects from bench sources until the sequencer drives them; az_sel and hi_sel change only in phase 1,
* and the comparator latches them into its threshold mux at the next phase 2 start
* ladder on at 4.5 us, set side at the phase 2 start at 6 us, pd side low tap at the phase 1 start at 7 us
* low-window check: az_sel up at 11.5 us, auto-zero on the low level in the phase 2 of sample 5, step to the
* high tap at 13 us, az_sel down at 13.4 us, threshold on the low window tap from 14 us, decision latched at 15 us
* high-window check: back to the low tap at 17 us, az_sel and hi_sel up at 17.5 us, auto-zero in sample 8,
* step at 19 us, az_sel down at 19.4 us, threshold on the high window tap from 20 us, decision latched at 21 us
.param e=2n
vten ten_s 0 pwl(0 0 4.5u 0 {4.5u+e} {vdd})
vtenb tenb_s 0 pwl(0 {vdd} 4.5u {vdd} {4.5u+e} 0)
vsetn setn_s 0 pwl(0 {vdd} 6u {vdd} {6u+e} 0)
vsetnb setnb_s 0 pwl(0 0 6u 0 {6u+e} {vdd})
vsett sett_s 0 pwl(0 0 6u 0 {6u+e} {vdd})
vsettb settb_s 0 pwl(0 {vdd} 6u {vdd} {6u+e} 0)
vpdn pdn_s 0 pwl(0 {vdd} 7u {vdd} {7u+e} 0)
vpdnb pdnb_s 0 pwl(0 0 7u 0 {7u+e} {vdd})
vpdlo pdlo_s 0 pwl(0 0 7u 0 {7u+e} {vdd} 13u {vdd} {13u+e} 0 17u 0 {17u+e} {vdd} 19u {vdd} {19u+e} 0)
vpdlob pdlob_s 0 pwl(0 {vdd} 7u {vdd} {7u+e} 0 13u 0 {13u+e} {vdd} 17u {vdd} {17u+e} 0 19u 0 {19u+e} {vdd})
vpdhi pdhi_s 0 pwl(0 0 13u 0 {13u+e} {vdd} 17u {vdd} {17u+e} 0 19u 0 {19u+e} {vdd})
vpdhib pdhib_s 0 pwl(0 {vdd} 13u {vdd} {13u+e} 0 17u 0 {17u+e} {vdd} 19u {vdd} {19u+e} 0)
vaz az_s 0 pwl(0 0 11.5u 0 {11.5u+e} {vdd} 13.4u {vdd} {13.4u+e} 0 17.5u 0 {17.5u+e} {vdd} 19.4u {vdd} {19.4u+e} 0)
vhi hi_s 0 pwl(0 0 17.5u 0 {17.5u+e} {vdd})
rten ten_s ten 1k
rtenb tenb_s tenb 1k
rsetn setn_s setn 1k
rsetnb setnb_s setnb 1k
rsett sett_s sett 1k
rsettb settb_s settb 1k
rpdn pdn_s pdn 1k
rpdnb pdnb_s pdnb 1k
rpdlo pdlo_s pdlo 1k
rpdlob pdlob_s pdlob 1k
rpdhi pdhi_s pdhi 1k
rpdhib pdhib_s pdhib 1k
raz az_s az_sel 1k
rhi hi_s hi_sel 1k

xdut vdd 0 clk ibias pd set vref out ten tenb pdn pdnb pdlo pdlob pdhi pdhib setn setnb sett settb az_sel hi_sel dout majlo

.csparam vddc={vdd}
.save v(out) v(dout) v(xdut.t_pdlo) v(xdut.t_pdhi) v(xdut.t_set) i(vdd)
* vcm_q and vcm_s start at mid-supply, the DC value of their dividers. Without the hint the
* operating point at sf, 1.98 V, -40 C fell back to a transient op that left vcm_q 0.3 V low on
* its 40 us time constant (design failure notes, start of the benches at a crossing)
.nodeset v(xdut.vcm_q)={vdd/2} v(xdut.vcm_s)={vdd/2}
* gear integration and reltol 1e-4: with trapezoidal steps and reltol 1e-3 the floating x and j
* islands carried a few hundred uV of solver ringing and error, read as about 2 % of gain error
.option method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
tran 2n 21.2u 0 5n

* output step between the settled low-tap and high-tap samples, against 64 times the tap step
meas tran out_first find v(out) at=13u
meas tran out_second find v(out) at=17u
meas tran tap_lo find v(xdut.t_pdlo) at=12.9u
meas tran tap_hi find v(xdut.t_pdhi) at=16.9u
let step_in = tap_lo - tap_hi
let step_out = out_second - out_first
let step_error_pct = 100 * (step_out / (64 * step_in) - 1)
let step_mv = 1e3 * step_out

* comparator decisions, latched at the end of samples 6 and 9
meas tran cmp_low find v(dout) at=15.9u
meas tran cmp_high find v(dout) at=21.15u
* dout high: the output step is larger than the window tap asks for
let check_low = 0
if cmp_low > vddc / 2
  let check_low = 1
end
let check_high = 0
if cmp_high > vddc / 2
  let check_high = 1
end

echo "step_error_pct = $&step_error_pct"
echo "step_mv = $&step_mv"
echo "check_low = $&check_low"
echo "check_high = $&check_high"
.endc
.end
