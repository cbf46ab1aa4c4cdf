majlo transfer: photodiode model, laser-off start, stair across +-6 mV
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

* photodiode and setpoint currents into the shunts
* laser off for samples 0 to 4, then -6 to +6 mV in 2 mV steps (samples 5 to 11), set - pd = rshunt x (iset - ipd)
* the current step di is set from the shunt resistance at the corner, so the stair spans +-6 mV at every corner
* sample 12 drives out to the lower rail (-200 mV), sample 13 is back at zero input
.param di=0.2u
iset 0 set 50u
ipd 0 pd pwl(0 0 10.5u 0 10.52u {50u+3*di} 12.5u {50u+3*di} 12.52u {50u+2*di} 14.5u {50u+2*di} 14.52u {50u+di}
+ 16.5u {50u+di} 16.52u 50u 18.5u 50u 18.52u {50u-di} 20.5u {50u-di} 20.52u {50u-2*di} 22.5u {50u-2*di}
+ 22.52u {50u-3*di} 24.5u {50u-3*di} 24.52u 70u 26.5u 70u 26.52u 50u)
cpd pd 0 2p

* test mode off
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
xdut vdd 0 clk ibias pd set vref out lo hi hi lo lo hi lo hi hi lo lo hi lo lo dout p1 majlo
* phase 1 out to the clock buffer of a sequencer
xp1buf p1 0 0 vdd vdd p1_buf sky130_fd_sc_hd__buf_1

* next stage: 1 pF sampled through a phase switch that tracks out in phase 2 and opens on the pcmp
* fall at the clock rise; majlo has no pcmp pin, so the switch takes the clock generator's own net
xnext_switch out out_next xdut.pcmp xdut.pcmpb vdd 0 sw_phase
xnext_cap out_next 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

.csparam vddc={vdd}
.csparam half={vdd/2}

.save v(out) v(pd) v(set) v(clk) v(xdut.pug) v(xdut.pugb) v(xdut.vcm_s) v(xdut.p1e) v(xdut.pdx) v(xdut.pcmp) v(xdut.xamp.x) v(xdut.vcm_q) i(vdd)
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
op
let rshunt = v(set) / 50u
let step_current = 2m / rshunt
alterparam di = $&step_current
reset
tran 2n 29.1u 0 5n

* samples: phase 1 of sample k ends at 2+2k us, its output is valid at 3+2k us
echo "" > transfer.dat
let k = 5
while k <= 13
  let tin = 2e-6 + 2e-6 * k - 20e-9
  let tout = 3e-6 + 2e-6 * k
  meas tran m_set find v(set) at=$&tin
  meas tran m_pd find v(pd) at=$&tin
  meas tran m_out find v(out) at=$&tout
  echo "sample $&k $&m_set $&m_pd $&m_out" >> transfer.dat
  unlet m_set m_pd m_out
  let k = k + 1
  if k = 12
    let k = 13
  end
end
meas tran off_out find v(out) at=11u

* out around each clock rise, for its valid window
set wr_singlescale
set wr_vecnames
wrdata transfer_out.dat v(out) v(clk) v(xdut.pug) v(xdut.pugb)

* vcm_s residue at the sampling edges: its change between the two stair ends (-6 and +6 mV), the part
* that enters the gain; for sample k, x is frozen at the pdx fall near 1.4 + 2k us, phase 1 ends at the
* p1e fall near 2 + 2k us and phase 2 at the pcmp fall at 3 + 2k us; each edge is found in a window of
* its own sample, since the first edges after power-up are not whole periods, and vcm_s is read 2 ns
* before it, ahead of the switch's own charge
* x residue: how far x still moves in the last 20 ns before the freeze, the worst sample of the stair
let x_residue_uv = 0
foreach k 5 6 7 8 9 10 11
  let w_x = 1e-6 + 2e-6 * $k
  let w_p1 = 1.5e-6 + 2e-6 * $k
  let w_p2 = 2.5e-6 + 2e-6 * $k
  meas tran t_pdx when v(xdut.pdx)=half fall=1 from=$&w_x
  meas tran t_p1e when v(xdut.p1e)=half fall=1 from=$&w_p1
  meas tran t_pcmp when v(xdut.pcmp)=half fall=1 from=$&w_p2
  let r_x = t_pdx - 2n
  let r_x20 = t_pdx - 22n
  let r_p1 = t_p1e - 2n
  let r_p2 = t_pcmp - 2n
  meas tran vs_x_$k find v(xdut.vcm_s) at=$&r_x
  meas tran vs_p1_$k find v(xdut.vcm_s) at=$&r_p1
  meas tran vs_p2_$k find v(xdut.vcm_s) at=$&r_p2
  meas tran x_end find v(xdut.xamp.x) at=$&r_x
  meas tran x_before find v(xdut.xamp.x) at=$&r_x20
  let x_move = 1e6 * abs(x_end - x_before)
  if x_move > x_residue_uv
    let x_residue_uv = x_move
  end
  unlet t_pdx t_p1e t_pcmp w_x w_p1 w_p2 r_x r_x20 r_p1 r_p2 x_end x_before x_move
end
let vcms_residue_p1_uv = 1e6 * abs(vs_p1_11 - vs_p1_5)
let vcms_residue_p2_uv = 1e6 * abs(vs_p2_11 - vs_p2_5)
let vcms_residue_freeze_uv = 1e6 * abs(vs_x_11 - vs_x_5)

* supply power over two whole periods, test mode off
meas tran iavg avg i(vdd) from=21u to=25u
let power_mw = -iavg * vddc * 1e3

echo "laser_off_out_v = $&off_out"
echo "vcms_residue_p1_uv = $&vcms_residue_p1_uv"
echo "vcms_residue_p2_uv = $&vcms_residue_p2_uv"
echo "vcms_residue_freeze_uv = $&vcms_residue_freeze_uv"
echo "x_residue_uv = $&x_residue_uv"
echo "power_mw = $&power_mw"

* vcm_q against vdd/2 at the start of the run, before the first clock edge: the operating point
* must be the dividers' own, not a transient op that stopped on vcm_q's 40 us time constant
meas tran vcmq_start find v(xdut.vcm_q) at=10n
let vcmq_error_mv = 1e3 * (vcmq_start - half)
echo "vcmq_error_mv = $&vcmq_error_mv"
.endc
.end
