majlo transfer: photodiode model, laser-off start, stair across +-6 mV
.include ../design/core.spice
.include ../design/amp.spice
.include ../design/majlo.spice

* supply, clock and bias
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_src clk 1k
ibias vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k

* photodiode and setpoint currents into the shunts
* laser off for samples 0 to 4, then -6 to +6 mV in 2 mV steps (samples 5 to 11), set - pd = 10 kohm x (iset - ipd)
* sample 12 drives out to the lower rail (-200 mV), sample 13 is back at zero input
iset 0 set 50u
ipd 0 pd pwl(0 0 10.5u 0 10.52u 50.6u 12.5u 50.6u 12.52u 50.4u 14.5u 50.4u 14.52u 50.2u
+ 16.5u 50.2u 16.52u 50u 18.5u 50u 18.52u 49.8u 20.5u 49.8u 20.52u 49.6u 22.5u 49.6u 22.52u 49.4u
+ 24.5u 49.4u 24.52u 70u 26.5u 70u 26.52u 50u)
cpd pd 0 2p

* test mode off
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
xdut vdd 0 clk ibias pd set vref out lo hi hi lo lo hi lo hi hi lo lo hi lo lo dout majlo

.csparam vddc={vdd}
.csparam half={vdd/2}

.save v(out) v(pd) v(set) v(clk) v(xdut.vcm_s) v(xdut.p1e) v(xdut.pdx) v(xdut.pug) i(vdd)
* gear integration and reltol 1e-4: with trapezoidal steps and reltol 1e-3 the floating x and j
* islands carried a few hundred uV of solver ringing and error, read as about 2 % of gain error
.option method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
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

* vcm_s residue at the sampling edges: its change between the two stair ends (-6 and +6 mV),
* the part that enters the gain; phase 1 of sample k ends at p1e fall k+1, phase 2 at pdx fall k+2,
* and the unity-gain interval after it at pug fall k+2
foreach k 5 11
  let n1 = $k + 1
  let n2 = $k + 2
  meas tran t_p1e when v(xdut.p1e)=half fall=$&n1
  meas tran t_pdx when v(xdut.pdx)=half fall=$&n2
  meas tran t_pug when v(xdut.pug)=half fall=$&n2
  meas tran vs_p1_$k find v(xdut.vcm_s) at=$&t_p1e
  meas tran vs_p2_$k find v(xdut.vcm_s) at=$&t_pdx
  meas tran vs_ug_$k find v(xdut.vcm_s) at=$&t_pug
  unlet t_p1e t_pdx t_pug
end
let vcms_residue_p1_uv = 1e6 * abs(vs_p1_11 - vs_p1_5)
let vcms_residue_p2_uv = 1e6 * abs(vs_p2_11 - vs_p2_5)
let vcms_residue_ug_uv = 1e6 * abs(vs_ug_11 - vs_ug_5)

* supply power over two whole periods, test mode off
meas tran iavg avg i(vdd) from=21u to=25u
let power_mw = -iavg * vddc * 1e3

echo "laser_off_out_v = $&off_out"
echo "vcms_residue_p1_uv = $&vcms_residue_p1_uv"
echo "vcms_residue_p2_uv = $&vcms_residue_p2_uv"
echo "vcms_residue_ug_uv = $&vcms_residue_ug_uv"
echo "power_mw = $&power_mw"
.endc
.end
