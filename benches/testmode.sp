majlo test mode: entry from normal operation, ladder step, both window checks
.include ../design/core.spice
.include ../design/amp.spice
.include ../design/majlo.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

* sequencer pins from the bench; test_en is taken at the end of the phase 1 near 4 us, so the ladder
* is switched in at the next phase-1 start, about 0.45 us after the clock rise at 5 us
vrst rst_s 0 pwl(0 0 0.5u 0 {0.5u+2n} {vdd})
vtest test_s 0 pwl(0 0 3.5u 0 {3.5u+2n} {vdd})

* sequencer in Icarus, clocked by the amplifier's phase 1 through a kit buffer; repeats = 1
* because the devices are silent in transient
xclkbuf p1 0 0 vdd vdd p1_buf sky130_fd_sc_hd__buf_1
xdoutbuf dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_1
ain [dout_buf test_s rst_s p1_buf] [dout_d test_d rst_d clk_d] sense
* one threshold for both edges: a band between in_low and in_high passes through x, which
* Icarus counts as a second rising edge of the clock
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
aseq [dout_d test_d rst_d clk_d] [pass_d done_d hi_d az_d pdhi_d pdlo_d set_d ten_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=100p
aout [ten_d set_d pdlo_d pdhi_d az_d hi_d done_d pass_d] [ten_a set_a pdlo_a pdhi_a az_a hi_a done_a pass_a] drive
* the sequencer is held in reset from the start, so its outputs are taken as low at the operating point
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=500p t_fall=500p

* select lines and their complements from kit cells
xtenbuf ten_a 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2
xteninv ten_a 0 0 vdd vdd tenb sky130_fd_sc_hd__inv_2
xsettbuf set_a 0 0 vdd vdd sett sky130_fd_sc_hd__buf_2
xsettinv set_a 0 0 vdd vdd settb sky130_fd_sc_hd__inv_2
xsetninv set_a 0 0 vdd vdd setn sky130_fd_sc_hd__inv_2
xsetnbuf set_a 0 0 vdd vdd setnb sky130_fd_sc_hd__buf_2
xpdlobuf pdlo_a 0 0 vdd vdd pdlo sky130_fd_sc_hd__buf_2
xpdloinv pdlo_a 0 0 vdd vdd pdlob sky130_fd_sc_hd__inv_2
xpdhibuf pdhi_a 0 0 vdd vdd pdhi sky130_fd_sc_hd__buf_2
xpdhiinv pdhi_a 0 0 vdd vdd pdhib sky130_fd_sc_hd__inv_2
xpdnnor pdlo_a pdhi_a 0 0 vdd vdd pdn sky130_fd_sc_hd__nor2_2
xpdnor pdlo_a pdhi_a 0 0 vdd vdd pdnb sky130_fd_sc_hd__or2_2
xazbuf az_a 0 0 vdd vdd az_sel sky130_fd_sc_hd__buf_2
xhibuf hi_a 0 0 vdd vdd hi_sel sky130_fd_sc_hd__buf_2
xdonebuf done_a 0 0 vdd vdd test_done sky130_fd_sc_hd__buf_2
xpassbuf pass_a 0 0 vdd vdd test_pass sky130_fd_sc_hd__buf_2
cdone test_done 0 1p
cpass test_pass 0 1p

xdut vdd 0 clk ibias pd set vref out ten tenb pdn pdnb pdlo pdlob pdhi pdhib setn setnb sett settb az_sel hi_sel dout p1 majlo

.csparam vddc={vdd}
.save v(out) v(dout) v(test_done) v(test_pass) v(xdut.t_pdlo) v(xdut.t_pdhi) v(xdut.t_set) i(vdd)
.save v(ten) v(pdlo) v(pdhi) v(az_sel) v(hi_sel)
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
shell iverilog -g2012 -o sequencer.vvp $ROOT/rtl/majlo_sequencer.sv $ROOT/benches/testmode_sequencer.sv
tran 2n 21.95u 0 5n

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

* verdict, taken at the phase-1 start after the high-window decision at 21 us
meas tran done_v find v(test_done) at=21.9u
meas tran pass_v find v(test_pass) at=21.9u
let verdict = 0
if done_v > vddc / 2
  if pass_v > vddc / 2
    let verdict = 1
  end
end

echo "step_error_pct = $&step_error_pct"
echo "step_mv = $&step_mv"
echo "check_low = $&check_low"
echo "check_high = $&check_high"
echo "verdict = $&verdict"

* waveforms for the datasheet on the 2 ns grid, after the figures since linearize leaves the tran plot
set wr_singlescale
set wr_vecnames
linearize v(out) v(dout) v(test_done) v(test_pass) v(ten) v(pdlo) v(pdhi) v(az_sel) v(hi_sel)
wrdata testmode.dat v(out) v(dout) v(test_done) v(test_pass) v(ten) v(pdlo) v(pdhi) v(az_sel) v(hi_sel)
.endc
.end
