sequencer clocked from a net inside the amplifier instead of its phase-1 pin
.include ../design/majlo.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xclkbuf xdut.p1 0 0 vdd vdd p1_buf sky130_fd_sc_hd__buf_1
ain [dout test_s rst_s p1_buf] [dout_d test_d rst_d clk_d] sense
xdut vdd 0 clk ibias pd set vref out ten tenb pdn pdnb pdlo pdlob pdhi pdhib setn setnb sett settb az_sel hi_sel
+ dout p1 majlo
xload p1 0 0 vdd vdd p1_load sky130_fd_sc_hd__buf_1
.save v(xdut.p2)
.control
meas tran t_p1 when v(xdut.p1)=0.9 rise=1
.endc
.end
