majlo offset: equal photodiode and setpoint currents, one mismatch sample a run
.include ../design/core.spice
.include ../design/amp.spice
.include ../design/majlo.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, clock and bias
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_src clk 1k
ibias vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k

* equal currents, so any output away from vdd/2 is offset
iset 0 set 50u
ipd 0 pd 50u
cpd pd 0 2p

* test mode off
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
xdut vdd 0 clk ibias pd set vref out lo hi hi lo lo hi lo hi hi lo lo hi lo lo dout p1 majlo
* phase 1 out to the clock buffer of a sequencer
xp1buf p1 0 0 vdd vdd p1_buf sky130_fd_sc_hd__buf_1

.csparam vddc={vdd}
.csparam half={vdd/2}
.save v(out) v(pd) v(set) v(xdut.xamp.x) v(xdut.pdx)
* vcm_q and vcm_s start at mid-supply, the DC value of their dividers. Without the hint the
* operating point at sf, 1.98 V, -40 C fell back to a transient op that left vcm_q 0.3 V low on
* its 40 us time constant (design failure notes, start of the benches at a crossing)
.nodeset v(xdut.vcm_q)={vdd/2} v(xdut.vcm_s)={vdd/2}
* gear integration and reltol 1e-4: with trapezoidal steps and reltol 1e-3 the floating x and j
* islands carried a few hundred uV of solver ringing and error, read as about 2 % of gain error.
* chgtol 1e-17 gave the same figures as 1e-15 within 10 uV at out, in twice the time
.option method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-15
.control
set num_threads=1
tran 2n 5.1u 0 5n

* input-referred at the pins, with the shunt mismatch taken out and printed apart
* read at the end of the second sample; the third and fourth read the same within 0.2 uV at ss_cold
meas tran m_out find v(out) at=5u
meas tran m_set find v(set) at=4.98u
meas tran m_pd find v(pd) at=4.98u
let input_mv = 1e3 * ((m_out - vddc / 2) / 64 - (m_set - m_pd))
let setpoint_mv = 1e3 * (m_set - m_pd)

* charge that s_dx leaves on x as it freezes x, from the step of x in the second sample (x is about 0.88 pF)
meas tran t_dx when v(xdut.pdx)=half fall=1 from=3u
let t_before = t_dx - 3e-9
let t_after = t_dx + 2e-9
meas tran x_before find v(xdut.xamp.x) at=$&t_before
meas tran x_after find v(xdut.xamp.x) at=$&t_after
let x_step_mv = 1e3 * (x_after - x_before)
let q_x_fc = x_step_mv * 0.88

echo "input_mv = $&input_mv"
echo "setpoint_mv = $&setpoint_mv"
echo "x_step_mv = $&x_step_mv"
echo "q_x_fc = $&q_x_fc"
.endc
.end
