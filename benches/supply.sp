majlo supply: 50 mV supply steps and 10 mV ripple with the input at zero
.include ../design/core.spice
.include ../design/amp.spice
.include ../design/majlo.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply: up by 50 mV at 4.5 us and back at 10.5 us (100 ns edges), then 10 mV of ripple for 4 us
* at a time, each tone from a zero crossing to a zero crossing and at its peak 2 us after its start:
* 125 kHz from 15 us, 875 kHz from 19 us and 375 kHz from 23 us. 875 kHz stands for 1 MHz, which is
* twice the sample rate and would be seen at one phase only
bvdd vdd 0 v={vdd} + pwl(time, 0, 0, 4.5u, 0, 4.6u, 50m, 10.5u, 50m, 10.6u, 0, 1, 0)
+ + (time > 15u && time < 19u ? 10m * sin(2 * pi * 125k * (time - 15u)) : 0)
+ + (time > 19u && time < 23u ? 10m * sin(2 * pi * 875k * (time - 19u)) : 0)
+ + (time > 23u && time < 27u ? 10m * sin(2 * pi * 375k * (time - 23u)) : 0)
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_src clk 1k
ibias vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k

* equal currents into the shunts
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

.save v(out) v(vdd) v(xdut.vcm_q) v(xdut.vcm_s)
.nodeset v(xdut.vcm_q)={vdd/2} v(xdut.vcm_s)={vdd/2}
* the whole-circuit options of the transfer bench
.option method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-15
.control
set num_threads=1
tran 2n 27.1u 0 5n

* out of sample k is valid at 3 + 2k us, the supply events are written beside the samples
echo "step 4.5e-6 4.6e-6" > supply.dat
echo "step 10.5e-6 10.6e-6" >> supply.dat
echo "ripple 15e-6 19e-6 125e3 10e-3" >> supply.dat
echo "ripple 19e-6 23e-6 875e3 10e-3" >> supply.dat
echo "ripple 23e-6 27e-6 375e3 10e-3" >> supply.dat
let k = 0
while k <= 12
  let tout = 3e-6 + 2e-6 * k
  meas tran m_out find v(out) at=$&tout
  meas tran m_vdd find v(vdd) at=$&tout
  echo "sample $&tout $&m_vdd $&m_out" >> supply.dat
  unlet m_out m_vdd
  let k = k + 1
end
.endc
.end
