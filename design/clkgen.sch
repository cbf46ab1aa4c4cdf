v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -130 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 130 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=clk}
C {opin.sym} 100 5000 0 0 {name=p4 lab=p1}
C {opin.sym} 900 5000 0 0 {name=p5 lab=p1b}
C {opin.sym} 2300 5000 0 0 {name=p6 lab=p1e}
C {opin.sym} 1500 5000 0 0 {name=p7 lab=p1eb}
C {opin.sym} 3700 5000 0 0 {name=p8 lab=p2}
C {opin.sym} 2900 5000 0 0 {name=p9 lab=p2b}
C {opin.sym} 4300 5000 0 0 {name=p10 lab=pdx}
C {opin.sym} 5100 5000 0 0 {name=p11 lab=pdxb}
C {opin.sym} 1500 5600 0 0 {name=p12 lab=pj}
C {opin.sym} 2300 5600 0 0 {name=p13 lab=pjb}
C {opin.sym} 3700 5600 0 0 {name=p14 lab=pug}
C {opin.sym} 2900 5600 0 0 {name=p15 lab=pugb}
C {opin.sym} 100 5600 0 0 {name=p16 lab=pcmp}
C {opin.sym} 900 5600 0 0 {name=p17 lab=pcmpb}
T {clock input} -100 -300 0 0 0.5 0.5 {}
N -300 -130 3000 -130 {lab=vdd}
N -300 130 3000 130 {lab=vss}
N -100 0 -20 0 {lab=clk}
C {sky130_fd_pr/nfet3_01v8.sym} 0 100 0 0 {name=mn_clk_inv W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -100 0 0 {name=mp_clk_inv W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 -70 20 70 {}
N -20 -100 -20 100 {}
T {twice n for a mid-rail threshold} -20 -175 0 0 0.2 0.2 {}
T {minimum, sees the 2 ns bench edge} -20 140 0 0 0.2 0.2 {}
N 20 0 380 0 {lab=clk_inv}
C {lab_wire.sym} 200 0 0 0 {name=l1 lab=clk_inv}
C {sky130_fd_pr/nfet3_01v8.sym} 400 100 0 0 {name=mn_clk_buf W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -100 0 0 {name=mp_clk_buf W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 420 -70 420 70 {}
N 380 -100 380 100 {}
T {twice n for equal edges} 380 -175 0 0 0.2 0.2 {}
T {drives the delay and clk_bufb} 380 140 0 0 0.2 0.2 {}
N 420 0 780 0 {lab=clk_buf}
C {lab_wire.sym} 600 0 0 0 {name=l2 lab=clk_buf}
C {sky130_fd_pr/nfet3_01v8.sym} 800 100 0 0 {name=mn_clk_bufb W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -100 0 0 {name=mp_clk_bufb W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 820 -70 820 70 {}
N 780 -100 780 100 {}
T {twice n for equal edges} 780 -175 0 0 0.2 0.2 {}
T {pcmp alone, which falls at the clk rise} 780 140 0 0 0.2 0.2 {}
N 820 0 900 0 {lab=clk_bufb}
C {lab_pin.sym} 900 0 0 1 {name=l3 lab=clk_bufb}
T {delayed clock} 1140 -300 0 0 0.5 0.5 {}
T {The reset chain, phase 1 and the start of phase 2 run from this copy of the clock, so the reset
starts 20 ns after the clk rise at ff while only pcmp falls at the rise. Phase 1 keeps its length,
and phase 2 gives up the delay.} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 100 0 0 {name=mn_clk_dly1 W=0.42 L=6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -100 0 0 {name=mp_clk_dly1 W=0.84 L=6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1220 -70 1220 70 {}
N 1180 -100 1180 100 {}
T {twice n for equal edges} 1180 -175 0 0 0.2 0.2 {}
T {long stages, 20 ns of reset delay at ff} 1180 140 0 0 0.2 0.2 {}
N 1140 0 1180 0 {lab=clk_buf}
C {lab_pin.sym} 1140 0 0 0 {name=lk_clk_dly1 lab=clk_buf}
N 1220 0 1580 0 {lab=clk_dly1}
C {lab_wire.sym} 1400 0 0 0 {name=lk_clk_dly1_out lab=clk_dly1}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 100 0 0 {name=mn_clk_dly2 W=0.42 L=6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -100 0 0 {name=mp_clk_dly2 W=0.84 L=6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1620 -70 1620 70 {}
N 1580 -100 1580 100 {}
T {twice n for equal edges} 1580 -175 0 0 0.2 0.2 {}
T {as the first stage} 1580 140 0 0 0.2 0.2 {}
N 1620 0 1980 0 {lab=clk_dly2}
C {lab_wire.sym} 1800 0 0 0 {name=lk_clk_dly2_out lab=clk_dly2}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 100 0 0 {name=mn_clk_dlyb W=0.42 L=6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 -100 0 0 {name=mp_clk_dlyb W=0.84 L=6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2020 -70 2020 70 {}
N 1980 -100 1980 100 {}
T {twice n for equal edges} 1980 -175 0 0 0.2 0.2 {}
T {as the first stage} 1980 140 0 0 0.2 0.2 {}
N 2020 0 2380 0 {lab=clk_dlyb}
C {lab_wire.sym} 2200 0 0 0 {name=lk_clk_dlyb_out lab=clk_dlyb}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 100 0 0 {name=mn_clk_late W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 -100 0 0 {name=mp_clk_late W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2420 -70 2420 70 {}
N 2380 -100 2380 100 {}
T {twice n for equal edges} 2380 -175 0 0 0.2 0.2 {}
T {restores the edge, drives the rc line and three gates} 2380 140 0 0 0.2 0.2 {}
N 2420 0 2780 0 {lab=clk_late}
C {lab_wire.sym} 2600 0 0 0 {name=lk_clk_late_out lab=clk_late}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 100 0 0 {name=mn_clk_lateb W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -100 0 0 {name=mp_clk_lateb W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2820 -70 2820 70 {}
N 2780 -100 2780 100 {}
T {twice n for equal edges} 2780 -175 0 0 0.2 0.2 {}
T {the rc line and the pug gate} 2780 140 0 0 0.2 0.2 {}
N 2820 0 2900 0 {lab=clk_lateb}
C {lab_pin.sym} 2900 0 0 1 {name=lk_clk_lateb_out lab=clk_lateb}
T {reset ramps} -100 300 0 0 0.5 0.5 {}
T {The two ramps run in antiphase and never fully discharge, so they cross at mid-rail
whatever the inverter thresholds, and the crossing moves about a third as much as the rc does.} -100 360 0 0 0.2 0.2 {}
N 0 540 70 540 {lab=clk_late}
C {lab_pin.sym} 0 540 0 0 {name=l4 lab=clk_late}
N 130 540 330 540 {lab=ramp1}
N 390 540 590 540 {lab=ramp2}
N 650 540 850 540 {lab=ramp3}
N 910 540 1000 540 {lab=ramp}
N 1000 540 1000 570 {lab=ramp}
C {lab_wire.sym} 960 540 0 0 {name=l5 lab=ramp}
N 1000 630 1000 660 {lab=vss}
N -100 660 1100 660 {lab=vss}
C {lab_pin.sym} -100 660 0 0 {name=l6 lab=vss}
N 100 520 1100 520 {lab=vss}
N 1100 520 1100 660 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 540 1 0 {name=rt_ramp1 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 360 540 1 0 {name=rt_ramp2 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 620 540 1 0 {name=rt_ramp3 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 880 540 1 0 {name=rt_ramp4 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=cu_ramp W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 280 kohm,
four in series} 60 450 0 0 0.2 0.2 {}
T {1.1 us with 1 pf puts the
crossing near 400 ns at tt} 320 450 0 0 0.2 0.2 {}
T {one of four segments} 580 470 0 0 0.2 0.2 {}
T {one of four segments} 840 470 0 0 0.2 0.2 {}
T {about 1 pf} 1030 590 0 0 0.2 0.2 {}
N 0 840 70 840 {lab=clk_lateb}
C {lab_pin.sym} 0 840 0 0 {name=l7 lab=clk_lateb}
N 130 840 330 840 {lab=rampb1}
N 390 840 590 840 {lab=rampb2}
N 650 840 850 840 {lab=rampb3}
N 910 840 1000 840 {lab=rampb}
N 1000 840 1000 870 {lab=rampb}
C {lab_wire.sym} 960 840 0 0 {name=l8 lab=rampb}
N 1000 930 1000 960 {lab=vss}
N -100 960 2700 960 {lab=vss}
C {lab_pin.sym} -100 960 0 0 {name=l9 lab=vss}
N 100 820 1100 820 {lab=vss}
N 1100 820 1100 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 840 1 0 {name=rt_rampb1 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 360 840 1 0 {name=rt_rampb2 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 620 840 1 0 {name=rt_rampb3 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 880 840 1 0 {name=rt_rampb4 W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=cu_rampb W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matches ramp} 60 770 0 0 0.2 0.2 {}
T {matches ramp} 320 770 0 0 0.2 0.2 {}
T {matches ramp} 580 770 0 0 0.2 0.2 {}
T {matches ramp} 840 770 0 0 0.2 0.2 {}
T {matches ramp} 1030 890 0 0 0.2 0.2 {}
T {ramp crossing comparator} 1400 300 0 0 0.5 0.5 {}
N 1400 440 2700 440 {lab=vdd}
C {lab_pin.sym} 1400 440 0 0 {name=l10 lab=vdd}
N 1540 440 1540 470 {lab=vdd}
N 1680 440 1680 470 {lab=vdd}
N 1580 500 1640 500 {lab=cmp_mirror}
N 1540 530 1540 620 {lab=cmp_mirror}
N 1540 570 1610 570 {lab=cmp_mirror}
N 1610 570 1610 500 {lab=cmp_mirror}
N 1680 530 1680 620 {lab=cmp_out}
N 1540 680 1540 710 {lab=cmp_tail}
N 1680 680 1680 710 {lab=cmp_tail}
N 1540 710 1680 710 {lab=cmp_tail}
N 1610 710 1610 760 {lab=cmp_tail}
N 1610 820 1610 960 {lab=vss}
N 1530 790 1570 790 {lab=vdd}
C {lab_pin.sym} 1530 790 0 0 {name=l11 lab=vdd}
N 1460 650 1500 650 {lab=ramp}
C {lab_pin.sym} 1460 650 0 0 {name=l12 lab=ramp}
N 1720 650 1760 650 {lab=rampb}
C {lab_pin.sym} 1760 650 0 1 {name=l13 lab=rampb}
C {lab_wire.sym} 1640 710 0 0 {name=l14 lab=cmp_tail}
C {lab_wire.sym} 1580 570 0 0 {name=l15 lab=cmp_mirror}
C {sky130_fd_pr/nfet3_01v8.sym} 1590 790 0 0 {name=mn_cmp_tail W=0.42 L=8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 650 0 0 {name=mn_cmp_a W=1 L=1 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 650 0 1 {name=mn_cmp_b W=1 L=1 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 500 0 1 {name=mp_cmp_a W=1 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 500 0 0 {name=mp_cmp_b W=1 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
T {about 1 uA, long channel
instead of a bias line} 1660 800 0 0 0.2 0.2 {}
T {long channel for
low offset} 1300 670 0 0 0.2 0.2 {}
T {matches mn_cmp_a} 1770 670 0 0 0.2 0.2 {}
T {mirror load} 1380 490 0 0 0.2 0.2 {}
T {matches mp_cmp_a} 1740 470 0 0 0.2 0.2 {}
N 1680 570 1880 570 {lab=cmp_out}
C {lab_wire.sym} 1800 570 0 0 {name=l16 lab=cmp_out}
N 1850 700 2500 700 {lab=vss}
N 2500 700 2500 960 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 670 0 0 {name=mn_ramp_det W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 470 0 0 {name=mp_ramp_det W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1920 500 1920 640 {}
N 1880 470 1880 670 {}
T {twice n} 1880 395 0 0 0.2 0.2 {}
T {light load on the comparator} 1880 710 0 0 0.2 0.2 {}
N 1920 570 2280 570 {lab=ramp_det}
C {lab_wire.sym} 2100 570 0 0 {name=l17 lab=ramp_det}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 670 0 0 {name=mn_late W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 470 0 0 {name=mp_late W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2320 500 2320 640 {}
N 2280 470 2280 670 {}
T {twice n for equal edges} 2280 395 0 0 0.2 0.2 {}
T {minimum} 2280 710 0 0 0.2 0.2 {}
N 2320 570 2420 570 {lab=late}
C {lab_pin.sym} 2420 570 0 1 {name=l18 lab=late}
T {late gated by clk} -60 1100 0 0 0.5 0.5 {}
T {The ramps cross again about 400 ns after the clk fall,
so late is cleared by clk_buf instead.} -60 1140 0 0 0.2 0.2 {}
T {end of the hold} 640 1100 0 0 0.5 0.5 {}
T {phase 1 request, once pdx has fallen} 1340 1100 0 0 0.5 0.5 {}
N -200 1270 2100 1270 {lab=vdd}
C {lab_pin.sym} -200 1270 0 0 {name=ld1 lab=vdd}
N -200 1530 2100 1530 {lab=vss}
C {lab_pin.sym} -200 1530 0 0 {name=ld2 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 240 1430 0 0 {name=mn_lateb_a W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 1500 0 0 {name=mn_lateb_b W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1300 0 0 {name=mp_lateb_a W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 1300 0 0 {name=mp_lateb_b W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 1330 260 1330 {lab=lateb}
N 260 1330 260 1400 {lab=lateb}
N 260 1460 260 1470 {lab=lateb_mid}
N 260 1400 340 1400 {lab=lateb}
C {lab_pin.sym} 340 1400 0 1 {name=ld3 lab=lateb}
N -20 1300 -20 1430 {lab=clk_late}
N -20 1430 220 1430 {lab=clk_late}
N -60 1360 -20 1360 {lab=clk_late}
C {lab_pin.sym} -60 1360 0 0 {name=ld4 lab=clk_late}
N 180 1300 220 1300 {lab=late}
C {lab_pin.sym} 180 1300 0 0 {name=ld5 lab=late}
N 180 1500 220 1500 {lab=late}
C {lab_pin.sym} 180 1500 0 0 {name=ld6 lab=late}
T {parallel pull-up,
one unit} -20 1195 0 0 0.2 0.2 {}
T {parallel pull-up,
one unit} 220 1195 0 0 0.2 0.2 {}
T {series pair, doubled} 400 1415 0 0 0.2 0.2 {}
T {series pair, doubled} 400 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1430 0 0 {name=mn_hold_a W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1500 0 0 {name=mn_hold_b W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 1300 0 0 {name=mp_hold_a W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 1300 0 0 {name=mp_hold_b W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 720 1330 960 1330 {lab=hold_nand}
N 960 1330 960 1400 {lab=hold_nand}
N 960 1460 960 1470 {lab=hold_mid}
N 960 1400 1040 1400 {lab=hold_nand}
C {lab_pin.sym} 1040 1400 0 1 {name=ld7 lab=hold_nand}
N 680 1300 680 1430 {lab=clk_late}
N 680 1430 920 1430 {lab=clk_late}
N 640 1360 680 1360 {lab=clk_late}
C {lab_pin.sym} 640 1360 0 0 {name=ld8 lab=clk_late}
N 880 1300 920 1300 {lab=hold_end}
C {lab_pin.sym} 880 1300 0 0 {name=ld9 lab=hold_end}
N 880 1500 920 1500 {lab=hold_end}
C {lab_pin.sym} 880 1500 0 0 {name=ld10 lab=hold_end}
T {parallel pull-up,
one unit} 680 1195 0 0 0.2 0.2 {}
T {parallel pull-up,
one unit} 920 1195 0 0 0.2 0.2 {}
T {series pair, doubled} 1100 1415 0 0 0.2 0.2 {}
T {series pair, doubled} 1100 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 1430 0 0 {name=mn_req_a W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 1500 0 0 {name=mn_req_b W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1300 0 0 {name=mp_req_a W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 1300 0 0 {name=mp_req_b W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1420 1330 1660 1330 {lab=req_b}
N 1660 1330 1660 1400 {lab=req_b}
N 1660 1460 1660 1470 {lab=req_mid}
N 1380 1300 1380 1430 {lab=clk_late}
N 1380 1430 1620 1430 {lab=clk_late}
N 1340 1360 1380 1360 {lab=clk_late}
C {lab_pin.sym} 1340 1360 0 0 {name=ld11 lab=clk_late}
N 1580 1300 1620 1300 {lab=pdxb_late}
C {lab_pin.sym} 1580 1300 0 0 {name=ld12 lab=pdxb_late}
N 1580 1500 1620 1500 {lab=pdxb_late}
C {lab_pin.sym} 1580 1500 0 0 {name=ld13 lab=pdxb_late}
T {parallel pull-up,
one unit} 1380 1195 0 0 0.2 0.2 {}
T {parallel pull-up,
one unit} 1620 1195 0 0 0.2 0.2 {}
T {series pair,
doubled} 1720 1560 0 0 0.2 0.2 {}
T {series pair,
doubled} 1500 1560 0 0 0.2 0.2 {}
N 1660 1400 1880 1400 {lab=req_b}
C {lab_wire.sym} 1760 1400 0 0 {name=ld14 lab=req_b}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 1500 0 0 {name=mn_req W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 1300 0 0 {name=mp_req W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1920 1330 1920 1470 {}
N 1880 1300 1880 1500 {}
T {twice n for equal edges} 1880 1225 0 0 0.2 0.2 {}
T {one gate load} 1960 1540 0 0 0.2 0.2 {}
N 1920 1400 2000 1400 {lab=req}
C {lab_pin.sym} 2000 1400 0 1 {name=ld15 lab=req}
T {phase 1 nor} -60 1700 0 0 0.5 0.5 {}
T {phase 2 nor} 1340 1700 0 0 0.5 0.5 {}
N -200 1870 1900 1870 {lab=vdd}
C {lab_pin.sym} -200 1870 0 0 {name=le1 lab=vdd}
N -200 2130 1900 2130 {lab=vss}
C {lab_pin.sym} -200 2130 0 0 {name=le2 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 240 1900 0 0 {name=mp_p1e_a W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 1970 0 0 {name=mp_p1e_b W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 2100 0 0 {name=mn_p1e_a W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 2100 0 0 {name=mn_p1e_b W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 260 1930 260 1940 {lab=p1e_mid}
N 260 2000 260 2070 {lab=p1e_int}
N 20 2070 260 2070 {lab=p1e_int}
N -20 1900 -20 2100 {lab=req_b}
N -20 1900 220 1900 {lab=req_b}
N -60 2000 -20 2000 {lab=req_b}
C {lab_pin.sym} -60 2000 0 0 {name=le3 lab=req_b}
N 180 1970 220 1970 {lab=p2_late}
C {lab_pin.sym} 180 1970 0 0 {name=le4 lab=p2_late}
N 180 2100 220 2100 {lab=p2_late}
C {lab_pin.sym} 180 2100 0 0 {name=le5 lab=p2_late}
T {series pair, doubled} 400 1885 0 0 0.2 0.2 {}
T {series pair, doubled} 400 1955 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} -20 2145 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 220 2145 0 0 0.2 0.2 {}
N 260 2000 680 2000 {lab=p1e_int}
C {lab_wire.sym} 470 2000 0 0 {name=le6 lab=p1e_int}
C {sky130_fd_pr/pfet3_01v8.sym} 940 1900 0 0 {name=mp_p1_a W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 1970 0 0 {name=mp_p1_b W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 2100 0 0 {name=mn_p1_a W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 2100 0 0 {name=mn_p1_b W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 960 1930 960 1940 {lab=p1_mid}
N 960 2000 960 2070 {lab=p1_nor}
N 720 2070 960 2070 {lab=p1_nor}
N 680 1900 680 2100 {lab=p1e_int}
N 680 1900 920 1900 {lab=p1e_int}
N 880 1970 920 1970 {lab=p1e_late}
C {lab_pin.sym} 880 1970 0 0 {name=le7 lab=p1e_late}
N 880 2100 920 2100 {lab=p1e_late}
C {lab_pin.sym} 880 2100 0 0 {name=le8 lab=p1e_late}
T {series pair, doubled} 1100 1885 0 0 0.2 0.2 {}
T {series pair, doubled} 1100 1955 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 680 2145 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 920 2145 0 0 0.2 0.2 {}
N 960 2000 1040 2000 {lab=p1_nor}
C {lab_pin.sym} 1040 2000 0 1 {name=le9 lab=p1_nor}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 1900 0 0 {name=mp_p2_a W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 1970 0 0 {name=mp_p2_b W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 2100 0 0 {name=mn_p2_a W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 2100 0 0 {name=mn_p2_b W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1660 1930 1660 1940 {lab=p2_mid}
N 1660 2000 1660 2070 {lab=p2_int}
N 1420 2070 1660 2070 {lab=p2_int}
N 1380 1900 1380 2100 {lab=req}
N 1380 1900 1620 1900 {lab=req}
N 1340 2000 1380 2000 {lab=req}
C {lab_pin.sym} 1340 2000 0 0 {name=le10 lab=req}
N 1580 1970 1620 1970 {lab=p1_late}
C {lab_pin.sym} 1580 1970 0 0 {name=le11 lab=p1_late}
N 1580 2100 1620 2100 {lab=p1_late}
C {lab_pin.sym} 1580 2100 0 0 {name=le12 lab=p1_late}
T {series pair, doubled} 1800 1885 0 0 0.2 0.2 {}
T {series pair, doubled} 1800 1955 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 1380 2145 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 1620 2145 0 0 0.2 0.2 {}
N 1660 2000 1740 2000 {lab=p2_int}
C {lab_pin.sym} 1740 2000 0 1 {name=le13 lab=p2_int}
T {pcmp, pdx and pj gates} -60 2300 0 0 0.5 0.5 {}
N -200 2470 3100 2470 {lab=vdd}
C {lab_pin.sym} -200 2470 0 0 {name=lf1 lab=vdd}
N -200 2730 3100 2730 {lab=vss}
C {lab_pin.sym} -200 2730 0 0 {name=lf2 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 240 2630 0 0 {name=mn_pcmp_a W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 2700 0 0 {name=mn_pcmp_b W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 2500 0 0 {name=mp_pcmp_a W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 2500 0 0 {name=mp_pcmp_b W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 2530 260 2530 {lab=pcmp_nand}
N 260 2530 260 2600 {lab=pcmp_nand}
N 260 2660 260 2670 {lab=pcmp_mid}
N 260 2600 340 2600 {lab=pcmp_nand}
C {lab_pin.sym} 340 2600 0 1 {name=lf3 lab=pcmp_nand}
N -20 2500 -20 2630 {lab=p2_int}
N -20 2630 220 2630 {lab=p2_int}
N -60 2560 -20 2560 {lab=p2_int}
C {lab_pin.sym} -60 2560 0 0 {name=lf4 lab=p2_int}
N 180 2500 220 2500 {lab=clk_bufb}
C {lab_pin.sym} 180 2500 0 0 {name=lf5 lab=clk_bufb}
N 180 2700 220 2700 {lab=clk_bufb}
C {lab_pin.sym} 180 2700 0 0 {name=lf6 lab=clk_bufb}
T {parallel pull-up,
one unit} -20 2395 0 0 0.2 0.2 {}
T {parallel pull-up,
one unit} 220 2395 0 0 0.2 0.2 {}
T {series pair, doubled} 400 2615 0 0 0.2 0.2 {}
T {series pair, doubled} 400 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 940 2630 0 0 {name=mn_pdx_a W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 2700 0 0 {name=mn_pdx_b W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 2500 0 0 {name=mp_pdx_a W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 2500 0 0 {name=mp_pdx_b W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 720 2530 960 2530 {lab=pdx_nand}
N 960 2530 960 2600 {lab=pdx_nand}
N 960 2660 960 2670 {lab=pdx_mid}
N 960 2600 1040 2600 {lab=pdx_nand}
C {lab_pin.sym} 1040 2600 0 1 {name=lf7 lab=pdx_nand}
N 680 2500 680 2630 {lab=p2_int}
N 680 2630 920 2630 {lab=p2_int}
N 640 2560 680 2560 {lab=p2_int}
C {lab_pin.sym} 640 2560 0 0 {name=lf8 lab=p2_int}
N 880 2500 920 2500 {lab=hold_nand}
C {lab_pin.sym} 880 2500 0 0 {name=lf9 lab=hold_nand}
N 880 2700 920 2700 {lab=hold_nand}
C {lab_pin.sym} 880 2700 0 0 {name=lf10 lab=hold_nand}
T {parallel pull-up,
one unit} 680 2395 0 0 0.2 0.2 {}
T {parallel pull-up,
one unit} 920 2395 0 0 0.2 0.2 {}
T {series pair, doubled} 1100 2615 0 0 0.2 0.2 {}
T {series pair, doubled} 1100 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 2630 0 0 {name=mn_pj_a W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 2700 0 0 {name=mn_pj_b W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 2500 0 0 {name=mp_pj_a W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 2500 0 0 {name=mp_pj_b W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1420 2530 1660 2530 {lab=pj_nand}
N 1660 2530 1660 2600 {lab=pj_nand}
N 1660 2660 1660 2670 {lab=pj_mid}
N 1660 2600 1740 2600 {lab=pj_nand}
C {lab_pin.sym} 1740 2600 0 1 {name=lf11 lab=pj_nand}
N 1380 2500 1380 2630 {lab=p2_int}
N 1380 2630 1620 2630 {lab=p2_int}
N 1340 2560 1380 2560 {lab=p2_int}
C {lab_pin.sym} 1340 2560 0 0 {name=lf12 lab=p2_int}
N 1580 2500 1620 2500 {lab=lateb}
C {lab_pin.sym} 1580 2500 0 0 {name=lf13 lab=lateb}
N 1580 2700 1620 2700 {lab=lateb}
C {lab_pin.sym} 1580 2700 0 0 {name=lf14 lab=lateb}
T {parallel pull-up,
one unit} 1380 2395 0 0 0.2 0.2 {}
T {parallel pull-up,
one unit} 1620 2395 0 0 0.2 0.2 {}
T {series pair, doubled} 1800 2615 0 0 0.2 0.2 {}
T {series pair, doubled} 1800 2685 0 0 0.2 0.2 {}
T {pug nor} 2140 2260 0 0 0.5 0.5 {}
T {clk_bufb holds pug low after the clk fall
while pcmp_late and ug_end are still settling.} 2140 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2680 2500 0 0 {name=mp_pug_a W=2.52 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2680 2570 0 0 {name=mp_pug_b W=2.52 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2680 2640 0 0 {name=mp_pug_c W=2.52 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 2700 0 0 {name=mn_pug_a W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 2700 0 0 {name=mn_pug_b W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 2700 0 0 {name=mn_pug_c W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2700 2530 2700 2540 {lab=pug_mid1}
N 2700 2600 2700 2610 {lab=pug_mid2}
N 2220 2670 2700 2670 {lab=pug_int}
N 2700 2670 2800 2670 {lab=pug_int}
C {lab_pin.sym} 2800 2670 0 1 {name=lf15 lab=pug_int}
N 2140 2700 2180 2700 {lab=clk_lateb}
C {lab_pin.sym} 2140 2700 0 0 {name=lf16 lab=clk_lateb}
N 2620 2500 2660 2500 {lab=clk_lateb}
C {lab_pin.sym} 2620 2500 0 0 {name=lf17 lab=clk_lateb}
N 2380 2700 2420 2700 {lab=pcmp_late}
C {lab_pin.sym} 2380 2700 0 0 {name=lf18 lab=pcmp_late}
N 2620 2570 2660 2570 {lab=pcmp_late}
C {lab_pin.sym} 2620 2570 0 0 {name=lf19 lab=pcmp_late}
N 2620 2640 2660 2640 {lab=ug_end}
C {lab_pin.sym} 2620 2640 0 0 {name=lf20 lab=ug_end}
N 2620 2700 2660 2700 {lab=ug_end}
C {lab_pin.sym} 2620 2700 0 0 {name=lf21 lab=ug_end}
T {three in series, tripled} 2860 2485 0 0 0.2 0.2 {}
T {three in series, tripled} 2860 2555 0 0 0.2 0.2 {}
T {three in series, tripled} 2860 2625 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 2180 2745 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 2420 2745 0 0 0.2 0.2 {}
T {parallel pull-down,
one unit} 2660 2745 0 0 0.2 0.2 {}
T {gap delays} -60 2900 0 0 0.5 0.5 {}
N -200 3070 1700 3070 {lab=vdd}
C {lab_pin.sym} -200 3070 0 0 {name=lg1 lab=vdd}
N -200 3330 1700 3330 {lab=vss}
C {lab_pin.sym} -200 3330 0 0 {name=lg2 lab=vss}
N -60 3200 -20 3200 {lab=p1}
C {lab_pin.sym} -60 3200 0 0 {name=lg3 lab=p1}
C {sky130_fd_pr/nfet3_01v8.sym} 0 3300 0 0 {name=mn_p1_late1 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 3100 0 0 {name=mp_p1_late1 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 3130 20 3270 {}
N -20 3100 -20 3300 {}
T {twice n for equal edges} -20 3025 0 0 0.2 0.2 {}
T {long channel sets the 3 ns minimum gap} -20 3340 0 0 0.2 0.2 {}
N 20 3200 380 3200 {lab=p1_late1}
C {lab_wire.sym} 200 3200 0 0 {name=lg4 lab=p1_late1}
C {sky130_fd_pr/nfet3_01v8.sym} 400 3300 0 0 {name=mn_p1_late2 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 3100 0 0 {name=mp_p1_late2 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 420 3130 420 3270 {}
N 380 3100 380 3300 {}
T {twice n for equal edges} 380 3025 0 0 0.2 0.2 {}
T {as the first stage} 380 3340 0 0 0.2 0.2 {}
N 420 3200 500 3200 {lab=p1_late}
C {lab_pin.sym} 500 3200 0 1 {name=lg5 lab=p1_late}
N 940 3200 980 3200 {lab=p2}
C {lab_pin.sym} 940 3200 0 0 {name=lg6 lab=p2}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 3300 0 0 {name=mn_p2_late1 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 3100 0 0 {name=mp_p2_late1 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1020 3130 1020 3270 {}
N 980 3100 980 3300 {}
T {twice n for equal edges} 980 3025 0 0 0.2 0.2 {}
T {long channel sets the 3 ns minimum gap} 980 3340 0 0 0.2 0.2 {}
N 1020 3200 1380 3200 {lab=p2_late1}
C {lab_wire.sym} 1200 3200 0 0 {name=lg7 lab=p2_late1}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 3300 0 0 {name=mn_p2_late2 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 3100 0 0 {name=mp_p2_late2 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1420 3130 1420 3270 {}
N 1380 3100 1380 3300 {}
T {twice n for equal edges} 1380 3025 0 0 0.2 0.2 {}
T {as the first stage} 1380 3340 0 0 0.2 0.2 {}
N 1420 3200 1500 3200 {lab=p2_late}
C {lab_pin.sym} 1500 3200 0 1 {name=lg8 lab=p2_late}
T {early edge delays} -60 3500 0 0 0.5 0.5 {}
N -200 3670 4500 3670 {lab=vdd}
C {lab_pin.sym} -200 3670 0 0 {name=lh1 lab=vdd}
N -200 3930 4500 3930 {lab=vss}
C {lab_pin.sym} -200 3930 0 0 {name=lh2 lab=vss}
N -60 3800 -20 3800 {lab=p1e}
C {lab_pin.sym} -60 3800 0 0 {name=lh3 lab=p1e}
C {sky130_fd_pr/nfet3_01v8.sym} 0 3900 0 0 {name=mn_p1e_late1 W=0.42 L=2.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 3700 0 0 {name=mp_p1e_late1 W=0.84 L=2.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 3730 20 3870 {}
N -20 3700 -20 3900 {}
T {twice n for equal edges} -20 3625 0 0 0.2 0.2 {}
T {2 ns lead of p1e over p1} -20 3940 0 0 0.2 0.2 {}
N 20 3800 380 3800 {lab=p1e_late1}
C {lab_wire.sym} 200 3800 0 0 {name=lh4 lab=p1e_late1}
C {sky130_fd_pr/nfet3_01v8.sym} 400 3900 0 0 {name=mn_p1e_late2 W=0.42 L=2.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 3700 0 0 {name=mp_p1e_late2 W=0.84 L=2.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 420 3730 420 3870 {}
N 380 3700 380 3900 {}
T {twice n for equal edges} 380 3625 0 0 0.2 0.2 {}
T {as the first stage} 380 3940 0 0 0.2 0.2 {}
N 420 3800 500 3800 {lab=p1e_late}
C {lab_pin.sym} 500 3800 0 1 {name=lh5 lab=p1e_late}
N 940 3800 980 3800 {lab=ug_end}
C {lab_pin.sym} 940 3800 0 0 {name=lh6 lab=ug_end}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 3900 0 0 {name=mn_hold1 W=0.42 L=7 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 3700 0 0 {name=mp_hold1 W=0.84 L=7 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1020 3730 1020 3870 {}
N 980 3700 980 3900 {}
T {twice n for equal edges} 980 3625 0 0 0.2 0.2 {}
T {four long stages hold the
phase-2 loop 45 ns at ff} 980 3940 0 0 0.2 0.2 {}
N 1020 3800 1380 3800 {lab=hold1}
C {lab_wire.sym} 1200 3800 0 0 {name=lh7 lab=hold1}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 3900 0 0 {name=mn_hold2 W=0.42 L=7 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 3700 0 0 {name=mp_hold2 W=0.84 L=7 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1420 3730 1420 3870 {}
N 1380 3700 1380 3900 {}
T {twice n for equal edges} 1380 3625 0 0 0.2 0.2 {}
T {as the first stage} 1380 3940 0 0 0.2 0.2 {}
N 1420 3800 1780 3800 {lab=hold2}
C {lab_wire.sym} 1600 3800 0 0 {name=lh8 lab=hold2}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 3900 0 0 {name=mn_hold3 W=0.42 L=7 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 3700 0 0 {name=mp_hold3 W=0.84 L=7 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1820 3730 1820 3870 {}
N 1780 3700 1780 3900 {}
T {twice n for equal edges} 1780 3625 0 0 0.2 0.2 {}
T {as the first stage} 1780 3940 0 0 0.2 0.2 {}
N 1820 3800 2180 3800 {lab=hold3}
C {lab_wire.sym} 2000 3800 0 0 {name=lh9 lab=hold3}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 3900 0 0 {name=mn_hold4 W=0.42 L=7 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 3700 0 0 {name=mp_hold4 W=0.84 L=7 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2220 3730 2220 3870 {}
N 2180 3700 2180 3900 {}
T {twice n for equal edges} 2180 3625 0 0 0.2 0.2 {}
T {as the first stage} 2180 3940 0 0 0.2 0.2 {}
N 2220 3800 2300 3800 {lab=hold_end}
C {lab_pin.sym} 2300 3800 0 1 {name=lh10 lab=hold_end}
N 2740 3800 2780 3800 {lab=pcmp}
C {lab_pin.sym} 2740 3800 0 0 {name=lh11 lab=pcmp}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 3900 0 0 {name=mn_pcmp_late1 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 3700 0 0 {name=mp_pcmp_late1 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2820 3730 2820 3870 {}
N 2780 3700 2780 3900 {}
T {twice n for equal edges} 2780 3625 0 0 0.2 0.2 {}
T {3 ns from pcmp fall to pug rise} 2780 3940 0 0 0.2 0.2 {}
N 2820 3800 3180 3800 {lab=pcmp_late1}
C {lab_wire.sym} 3000 3800 0 0 {name=lh12 lab=pcmp_late1}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 3900 0 0 {name=mn_pcmp_late2 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 3700 0 0 {name=mp_pcmp_late2 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3220 3730 3220 3870 {}
N 3180 3700 3180 3900 {}
T {twice n for equal edges} 3180 3625 0 0 0.2 0.2 {}
T {as the first stage} 3180 3940 0 0 0.2 0.2 {}
N 3220 3800 3300 3800 {lab=pcmp_late}
C {lab_pin.sym} 3300 3800 0 1 {name=lh13 lab=pcmp_late}
N 3740 3800 3780 3800 {lab=pdxb}
C {lab_pin.sym} 3740 3800 0 0 {name=lh14 lab=pdxb}
C {sky130_fd_pr/nfet3_01v8.sym} 3800 3900 0 0 {name=mn_pdxb_late1 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 3700 0 0 {name=mp_pdxb_late1 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3820 3730 3820 3870 {}
N 3780 3700 3780 3900 {}
T {twice n for equal edges} 3780 3625 0 0 0.2 0.2 {}
T {3 ns from pdx fall to p2 fall} 3780 3940 0 0 0.2 0.2 {}
N 3820 3800 4180 3800 {lab=pdxb_late1}
C {lab_wire.sym} 4000 3800 0 0 {name=lh15 lab=pdxb_late1}
C {sky130_fd_pr/nfet3_01v8.sym} 4200 3900 0 0 {name=mn_pdxb_late2 W=0.42 L=3 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 3700 0 0 {name=mp_pdxb_late2 W=0.84 L=3 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 4220 3730 4220 3870 {}
N 4180 3700 4180 3900 {}
T {twice n for equal edges} 4180 3625 0 0 0.2 0.2 {}
T {as the first stage} 4180 3940 0 0 0.2 0.2 {}
N 4220 3800 4300 3800 {lab=pdxb_late}
C {lab_pin.sym} 4300 3800 0 1 {name=lh16 lab=pdxb_late}
T {s_j lead delay} -60 4100 0 0 0.5 0.5 {}
N -200 4270 1500 4270 {lab=vdd}
C {lab_pin.sym} -200 4270 0 0 {name=li1 lab=vdd}
N -200 4530 1500 4530 {lab=vss}
C {lab_pin.sym} -200 4530 0 0 {name=li2 lab=vss}
N -60 4400 -20 4400 {lab=pjb}
C {lab_pin.sym} -60 4400 0 0 {name=li3 lab=pjb}
C {sky130_fd_pr/nfet3_01v8.sym} 0 4500 0 0 {name=mn_ug_end1 W=0.42 L=4.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 4300 0 0 {name=mp_ug_end1 W=0.84 L=4.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 4330 20 4470 {}
N -20 4300 -20 4500 {}
T {twice n for equal edges} -20 4225 0 0 0.2 0.2 {}
T {four long stages give the
20 ns lead at ff} -20 4540 0 0 0.2 0.2 {}
N 20 4400 380 4400 {lab=ug_end1}
C {lab_wire.sym} 200 4400 0 0 {name=li4 lab=ug_end1}
C {sky130_fd_pr/nfet3_01v8.sym} 400 4500 0 0 {name=mn_ug_end2 W=0.42 L=4.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 4300 0 0 {name=mp_ug_end2 W=0.84 L=4.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 420 4330 420 4470 {}
N 380 4300 380 4500 {}
T {twice n for equal edges} 380 4225 0 0 0.2 0.2 {}
T {as the first stage} 380 4540 0 0 0.2 0.2 {}
N 420 4400 780 4400 {lab=ug_end2}
C {lab_wire.sym} 600 4400 0 0 {name=li5 lab=ug_end2}
C {sky130_fd_pr/nfet3_01v8.sym} 800 4500 0 0 {name=mn_ug_end3 W=0.42 L=4.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 4300 0 0 {name=mp_ug_end3 W=0.84 L=4.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 820 4330 820 4470 {}
N 780 4300 780 4500 {}
T {twice n for equal edges} 780 4225 0 0 0.2 0.2 {}
T {as the first stage} 780 4540 0 0 0.2 0.2 {}
N 820 4400 1180 4400 {lab=ug_end3}
C {lab_wire.sym} 1000 4400 0 0 {name=li6 lab=ug_end3}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 4500 0 0 {name=mn_ug_end4 W=0.42 L=4.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 4300 0 0 {name=mp_ug_end4 W=0.84 L=4.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1220 4330 1220 4470 {}
N 1180 4300 1180 4500 {}
T {twice n for equal edges} 1180 4225 0 0 0.2 0.2 {}
T {as the first stage} 1180 4540 0 0 0.2 0.2 {}
N 1220 4400 1300 4400 {lab=ug_end}
C {lab_pin.sym} 1300 4400 0 1 {name=li7 lab=ug_end}
T {output drivers} -60 4700 0 0 0.5 0.5 {}
N -200 4870 5300 4870 {lab=vdd}
C {lab_pin.sym} -200 4870 0 0 {name=lj1 lab=vdd}
N -200 5130 5300 5130 {lab=vss}
C {lab_pin.sym} -200 5130 0 0 {name=lj2 lab=vss}
N -60 5000 -20 5000 {lab=p1_nor}
C {lab_pin.sym} -60 5000 0 0 {name=lj3 lab=p1_nor}
C {sky130_fd_pr/nfet3_01v8.sym} 0 5100 0 0 {name=mn_p1_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 4900 0 0 {name=mp_p1_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 4930 20 5070 {}
N -20 4900 -20 5100 {}
T {100 ff within 2 ns at ss} -20 4825 0 0 0.2 0.2 {}
T {100 ff within 2 ns at ss} -20 5140 0 0 0.2 0.2 {}
N 20 5000 100 5000 {lab=p1}
N 340 5000 380 5000 {lab=p1_nor}
C {lab_pin.sym} 340 5000 0 0 {name=lj4 lab=p1_nor}
C {sky130_fd_pr/nfet3_01v8.sym} 400 5100 0 0 {name=mn_p1b_pre W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 4900 0 0 {name=mp_p1b_pre W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 420 4930 420 5070 {}
N 380 4900 380 5100 {}
T {twice n for equal edges} 380 4825 0 0 0.2 0.2 {}
T {one fast stage keeps the
complement within 1 ns} 380 5140 0 0 0.2 0.2 {}
N 420 5000 780 5000 {lab=p1b_pre}
C {lab_wire.sym} 600 5000 0 0 {name=lj5 lab=p1b_pre}
C {sky130_fd_pr/nfet3_01v8.sym} 800 5100 0 0 {name=mn_p1b_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 4900 0 0 {name=mp_p1b_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 820 4930 820 5070 {}
N 780 4900 780 5100 {}
T {as p1} 780 4825 0 0 0.2 0.2 {}
T {as p1} 780 5140 0 0 0.2 0.2 {}
N 820 5000 900 5000 {lab=p1b}
N 1340 5000 1380 5000 {lab=p1e_int}
C {lab_pin.sym} 1340 5000 0 0 {name=lj6 lab=p1e_int}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 5100 0 0 {name=mn_p1eb_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 4900 0 0 {name=mp_p1eb_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1420 4930 1420 5070 {}
N 1380 4900 1380 5100 {}
T {as p1} 1380 4825 0 0 0.2 0.2 {}
T {as p1} 1380 5140 0 0 0.2 0.2 {}
N 1420 5000 1500 5000 {lab=p1eb}
N 1740 5000 1780 5000 {lab=p1e_int}
C {lab_pin.sym} 1740 5000 0 0 {name=lj7 lab=p1e_int}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 5100 0 0 {name=mn_p1e_pre W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 4900 0 0 {name=mp_p1e_pre W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1820 4930 1820 5070 {}
N 1780 4900 1780 5100 {}
T {twice n for equal edges} 1780 4825 0 0 0.2 0.2 {}
T {as p1b_pre} 1780 5140 0 0 0.2 0.2 {}
N 1820 5000 2180 5000 {lab=p1e_pre}
C {lab_wire.sym} 2000 5000 0 0 {name=lj8 lab=p1e_pre}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 5100 0 0 {name=mn_p1e_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 4900 0 0 {name=mp_p1e_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2220 4930 2220 5070 {}
N 2180 4900 2180 5100 {}
T {as p1} 2180 4825 0 0 0.2 0.2 {}
T {as p1} 2180 5140 0 0 0.2 0.2 {}
N 2220 5000 2300 5000 {lab=p1e}
N 2740 5000 2780 5000 {lab=p2_int}
C {lab_pin.sym} 2740 5000 0 0 {name=lj9 lab=p2_int}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 5100 0 0 {name=mn_p2b_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 4900 0 0 {name=mp_p2b_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2820 4930 2820 5070 {}
N 2780 4900 2780 5100 {}
T {as p1} 2780 4825 0 0 0.2 0.2 {}
T {as p1} 2780 5140 0 0 0.2 0.2 {}
N 2820 5000 2900 5000 {lab=p2b}
N 3140 5000 3180 5000 {lab=p2_int}
C {lab_pin.sym} 3140 5000 0 0 {name=lj10 lab=p2_int}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 5100 0 0 {name=mn_p2_pre W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 4900 0 0 {name=mp_p2_pre W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3220 4930 3220 5070 {}
N 3180 4900 3180 5100 {}
T {twice n for equal edges} 3180 4825 0 0 0.2 0.2 {}
T {as p1b_pre} 3180 5140 0 0 0.2 0.2 {}
N 3220 5000 3580 5000 {lab=p2_pre}
C {lab_wire.sym} 3400 5000 0 0 {name=lj11 lab=p2_pre}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 5100 0 0 {name=mn_p2_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 4900 0 0 {name=mp_p2_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3620 4930 3620 5070 {}
N 3580 4900 3580 5100 {}
T {as p1} 3580 4825 0 0 0.2 0.2 {}
T {as p1} 3580 5140 0 0 0.2 0.2 {}
N 3620 5000 3700 5000 {lab=p2}
N 4140 5000 4180 5000 {lab=pdx_nand}
C {lab_pin.sym} 4140 5000 0 0 {name=lj12 lab=pdx_nand}
C {sky130_fd_pr/nfet3_01v8.sym} 4200 5100 0 0 {name=mn_pdx_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 4900 0 0 {name=mp_pdx_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 4220 4930 4220 5070 {}
N 4180 4900 4180 5100 {}
T {as p1} 4180 4825 0 0 0.2 0.2 {}
T {as p1} 4180 5140 0 0 0.2 0.2 {}
N 4220 5000 4300 5000 {lab=pdx}
N 4540 5000 4580 5000 {lab=pdx_nand}
C {lab_pin.sym} 4540 5000 0 0 {name=lj13 lab=pdx_nand}
C {sky130_fd_pr/nfet3_01v8.sym} 4600 5100 0 0 {name=mn_pdxb_pre W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4600 4900 0 0 {name=mp_pdxb_pre W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 4620 4930 4620 5070 {}
N 4580 4900 4580 5100 {}
T {twice n for equal edges} 4580 4825 0 0 0.2 0.2 {}
T {as p1b_pre} 4580 5140 0 0 0.2 0.2 {}
N 4620 5000 4980 5000 {lab=pdxb_pre}
C {lab_wire.sym} 4800 5000 0 0 {name=lj14 lab=pdxb_pre}
C {sky130_fd_pr/nfet3_01v8.sym} 5000 5100 0 0 {name=mn_pdxb_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5000 4900 0 0 {name=mp_pdxb_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 5020 4930 5020 5070 {}
N 4980 4900 4980 5100 {}
T {as p1} 4980 4825 0 0 0.2 0.2 {}
T {as p1} 4980 5140 0 0 0.2 0.2 {}
N 5020 5000 5100 5000 {lab=pdxb}
N -200 5470 3900 5470 {lab=vdd}
C {lab_pin.sym} -200 5470 0 0 {name=lk1 lab=vdd}
N -200 5730 3900 5730 {lab=vss}
C {lab_pin.sym} -200 5730 0 0 {name=lk2 lab=vss}
N -60 5600 -20 5600 {lab=pcmp_nand}
C {lab_pin.sym} -60 5600 0 0 {name=lk3 lab=pcmp_nand}
C {sky130_fd_pr/nfet3_01v8.sym} 0 5700 0 0 {name=mn_pcmp_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 5500 0 0 {name=mp_pcmp_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 20 5530 20 5670 {}
N -20 5500 -20 5700 {}
T {as p1} -20 5425 0 0 0.2 0.2 {}
T {as p1} -20 5740 0 0 0.2 0.2 {}
N 20 5600 100 5600 {lab=pcmp}
N 340 5600 380 5600 {lab=pcmp_nand}
C {lab_pin.sym} 340 5600 0 0 {name=lk4 lab=pcmp_nand}
C {sky130_fd_pr/nfet3_01v8.sym} 400 5700 0 0 {name=mn_pcmpb_pre W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 5500 0 0 {name=mp_pcmpb_pre W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 420 5530 420 5670 {}
N 380 5500 380 5700 {}
T {twice n for equal edges} 380 5425 0 0 0.2 0.2 {}
T {as p1b_pre} 380 5740 0 0 0.2 0.2 {}
N 420 5600 780 5600 {lab=pcmpb_pre}
C {lab_wire.sym} 600 5600 0 0 {name=lk5 lab=pcmpb_pre}
C {sky130_fd_pr/nfet3_01v8.sym} 800 5700 0 0 {name=mn_pcmpb_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 5500 0 0 {name=mp_pcmpb_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 820 5530 820 5670 {}
N 780 5500 780 5700 {}
T {as p1} 780 5425 0 0 0.2 0.2 {}
T {as p1} 780 5740 0 0 0.2 0.2 {}
N 820 5600 900 5600 {lab=pcmpb}
N 1340 5600 1380 5600 {lab=pj_nand}
C {lab_pin.sym} 1340 5600 0 0 {name=lk6 lab=pj_nand}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 5700 0 0 {name=mn_pj_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 5500 0 0 {name=mp_pj_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1420 5530 1420 5670 {}
N 1380 5500 1380 5700 {}
T {as p1} 1380 5425 0 0 0.2 0.2 {}
T {as p1} 1380 5740 0 0 0.2 0.2 {}
N 1420 5600 1500 5600 {lab=pj}
N 1740 5600 1780 5600 {lab=pj_nand}
C {lab_pin.sym} 1740 5600 0 0 {name=lk7 lab=pj_nand}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 5700 0 0 {name=mn_pjb_pre W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 5500 0 0 {name=mp_pjb_pre W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1820 5530 1820 5670 {}
N 1780 5500 1780 5700 {}
T {twice n for equal edges} 1780 5425 0 0 0.2 0.2 {}
T {as p1b_pre} 1780 5740 0 0 0.2 0.2 {}
N 1820 5600 2180 5600 {lab=pjb_pre}
C {lab_wire.sym} 2000 5600 0 0 {name=lk8 lab=pjb_pre}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 5700 0 0 {name=mn_pjb_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 5500 0 0 {name=mp_pjb_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2220 5530 2220 5670 {}
N 2180 5500 2180 5700 {}
T {as p1} 2180 5425 0 0 0.2 0.2 {}
T {as p1} 2180 5740 0 0 0.2 0.2 {}
N 2220 5600 2300 5600 {lab=pjb}
N 2740 5600 2780 5600 {lab=pug_int}
C {lab_pin.sym} 2740 5600 0 0 {name=lk9 lab=pug_int}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 5700 0 0 {name=mn_pugb_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 5500 0 0 {name=mp_pugb_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2820 5530 2820 5670 {}
N 2780 5500 2780 5700 {}
T {as p1} 2780 5425 0 0 0.2 0.2 {}
T {as p1} 2780 5740 0 0 0.2 0.2 {}
N 2820 5600 2900 5600 {lab=pugb}
N 3140 5600 3180 5600 {lab=pug_int}
C {lab_pin.sym} 3140 5600 0 0 {name=lk10 lab=pug_int}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 5700 0 0 {name=mn_pug_pre W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 5500 0 0 {name=mp_pug_pre W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3220 5530 3220 5670 {}
N 3180 5500 3180 5700 {}
T {twice n for equal edges} 3180 5425 0 0 0.2 0.2 {}
T {as p1b_pre} 3180 5740 0 0 0.2 0.2 {}
N 3220 5600 3580 5600 {lab=pug_pre}
C {lab_wire.sym} 3400 5600 0 0 {name=lk11 lab=pug_pre}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 5700 0 0 {name=mn_pug_out W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 5500 0 0 {name=mp_pug_out W=2 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3620 5530 3620 5670 {}
N 3580 5500 3580 5700 {}
T {as p1} 3580 5425 0 0 0.2 0.2 {}
T {as p1} 3580 5740 0 0 0.2 0.2 {}
N 3620 5600 3700 5600 {lab=pug}
