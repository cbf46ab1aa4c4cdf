v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -430 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -300 0 0 {name=p3 lab=en}
C {ipin.sym} 100 3780 0 0 {name=p4 lab=a}
C {ipin.sym} 100 4040 0 0 {name=p5 lab=t_ref}
C {ipin.sym} 100 4300 0 0 {name=p6 lab=t_lo}
C {ipin.sym} 100 4560 0 0 {name=p7 lab=t_hi}
C {ipin.sym} -100 300 0 0 {name=p8 lab=pcmp}
C {ipin.sym} 1420 300 0 0 {name=p9 lab=az_sel}
C {ipin.sym} 0 1500 0 0 {name=p10 lab=hi_sel}
C {opin.sym} 4420 4040 0 0 {name=p11 lab=dout}
T {power gating} -100 -630 0 0 0.5 0.5 {}
N -200 -430 1300 -430 {lab=vdd}
N -200 -170 1300 -170 {lab=vss}
N -100 -300 -20 -300 {lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=menbp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -200 0 0 {name=menbn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 20 -370 20 -230 {}
N -20 -400 -20 -200 {}
T {always powered, leakage only} -20 -505 0 0 0.2 0.2 {}
T {minimum} -20 -160 0 0 0.2 0.2 {}
N 20 -300 1080 -300 {lab=enb}
C {lab_wire.sym} 300 -300 0 0 {name=lp1 lab=enb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 500 -400 0 0 {name=mhead W=8 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8_hvt spiceprefix=X}
N 480 -400 480 -300 {lab=enb}
N 520 -370 520 -340 {lab=vddg}
N 520 -340 580 -340 {lab=vddg}
C {lab_pin.sym} 580 -340 0 1 {name=lp2 lab=vddg}
T {stages 2 and 3 and the logic} 480 -505 0 0 0.2 0.2 {}
T {high vt headers keep the off current
under 10 nA at ff and 85 C} 480 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 -400 0 0 {name=mhead1 W=4 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8_hvt spiceprefix=X}
N 780 -400 780 -300 {lab=enb}
N 820 -370 820 -340 {lab=vdd1}
N 820 -340 880 -340 {lab=vdd1}
C {lab_pin.sym} 880 -340 0 1 {name=lp3 lab=vdd1}
T {own header for stage 1, so its trip point
sees the same drop in both samples} 780 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -200 0 0 {name=mdoff W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1080 -300 1080 -200 {lab=enb}
N 1120 -230 1120 -260 {lab=dout}
N 1120 -260 1180 -260 {lab=dout}
C {lab_pin.sym} 1180 -260 0 1 {name=lp4 lab=dout}
T {holds dout low while off} 1080 -160 0 0 0.2 0.2 {}
T {control decode} -100 0 0 0 0.5 0.5 {}
N -200 170 2000 170 {lab=vddg}
C {lab_pin.sym} -200 170 0 0 {name=lc1 lab=vddg}
N -200 430 2000 430 {lab=vss}
C {lab_pin.sym} -200 430 0 0 {name=lc2 lab=vss}
N -100 300 -20 300 {lab=pcmp}
C {sky130_fd_pr/pfet3_01v8.sym} 0 200 0 0 {name=mpdxp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 400 0 0 {name=mpdxn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 20 230 20 370 {}
N -20 200 -20 400 {}
T {minimum logic} -20 95 0 0 0.2 0.2 {}
T {minimum logic} -20 440 0 0 0.2 0.2 {}
N 20 300 100 300 {lab=pcmpb}
C {lab_pin.sym} 100 300 0 1 {name=lc3 lab=pcmpb}
C {sky130_fd_pr/pfet3_01v8.sym} 400 200 0 0 {name=maznp1 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 640 200 0 0 {name=maznp2 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 330 0 0 {name=maznn1 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 400 0 0 {name=maznn2 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 420 230 660 230 {lab=azb}
N 660 230 660 300 {lab=azb}
N 660 360 660 370 {lab=aznm}
N 380 200 380 330 {lab=az_sel}
N 380 330 620 330 {lab=az_sel}
N 340 260 380 260 {lab=az_sel}
C {lab_pin.sym} 340 260 0 0 {name=lc4 lab=az_sel}
N 580 200 620 200 {lab=pcmp}
C {lab_pin.sym} 580 200 0 0 {name=lc5 lab=pcmp}
N 580 400 620 400 {lab=pcmp}
C {lab_pin.sym} 580 400 0 0 {name=lc6 lab=pcmp}
T {nand of az_sel
and pcmp} 380 95 0 0 0.2 0.2 {}
T {nand pull-up} 620 115 0 0 0.2 0.2 {}
T {stacked pair, doubled} 800 315 0 0 0.2 0.2 {}
T {stacked pair, doubled} 800 385 0 0 0.2 0.2 {}
N 660 300 980 300 {lab=azb}
C {lab_wire.sym} 820 300 0 0 {name=lc7 lab=azb}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 200 0 0 {name=mazp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 400 0 0 {name=mazn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1020 230 1020 370 {}
N 980 200 980 400 {}
T {minimum logic} 980 95 0 0 0.2 0.2 {}
T {minimum logic} 980 440 0 0 0.2 0.2 {}
N 1020 300 1100 300 {lab=az}
C {lab_pin.sym} 1100 300 0 1 {name=lc8 lab=az}
N 1420 300 1480 300 {lab=az_sel}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 200 0 0 {name=mselbp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 400 0 0 {name=mselbn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1520 230 1520 370 {}
N 1480 200 1480 400 {}
T {minimum logic} 1480 95 0 0 0.2 0.2 {}
T {minimum logic} 1480 440 0 0 0.2 0.2 {}
N 1520 300 1600 300 {lab=az_selb}
C {lab_pin.sym} 1600 300 0 1 {name=lc9 lab=az_selb}
T {threshold selects} -100 510 0 0 0.5 0.5 {}
T {The selects are latched while pcmp is high. The mux moves only in phase 2, when the amplifier samples no ladder tap
until its unity-gain interval ends, so the kick of th has settled on the taps (a mux move inside phase 1 shifted the set tap
as s_j opened; design failure notes, threshold mux). The win input is the delayed az_sel fall, so the mux still moves
after stages 2 and 3 release.} -100 560 0 0 0.2 0.2 {}
N -200 770 2000 770 {lab=vddg}
C {lab_pin.sym} -200 770 0 0 {name=lw1 lab=vddg}
N -200 1030 2000 1030 {lab=vss}
C {lab_pin.sym} -200 1030 0 0 {name=lw2 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 960 3 0 {name=mwtn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 840 1 0 {name=mwtp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 70 860 70 940 {lab=azdb}
N 130 860 130 940 {lab=wl}
N 0 900 70 900 {lab=azdb}
C {lab_pin.sym} 0 900 0 0 {name=lw3 lab=azdb}
N 100 820 100 800 {lab=pcmpb}
C {lab_pin.sym} 100 800 0 1 {name=lw4 lab=pcmpb}
N 100 980 100 1000 {lab=pcmp}
C {lab_pin.sym} 100 1000 0 1 {name=lw5 lab=pcmp}
T {latch input gate, minimum} 60 695 0 0 0.2 0.2 {}
T {latch input gate, minimum} 60 1040 0 0 0.2 0.2 {}
N 130 900 480 900 {lab=wl}
C {lab_wire.sym} 300 900 0 0 {name=lw6 lab=wl}
C {sky130_fd_pr/pfet3_01v8.sym} 500 800 0 0 {name=mwip W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1000 0 0 {name=mwin W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 520 830 520 970 {}
N 480 800 480 1000 {}
T {minimum logic} 480 695 0 0 0.2 0.2 {}
T {minimum logic} 480 1040 0 0 0.2 0.2 {}
N 520 900 880 900 {lab=wlb}
C {lab_wire.sym} 700 900 0 0 {name=lw7 lab=wlb}
C {sky130_fd_pr/pfet3_01v8.sym} 900 800 0 0 {name=mwfp W=0.42 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1000 0 0 {name=mwfn W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 920 830 920 970 {}
N 880 800 880 1000 {}
T {weak feedback} 880 695 0 0 0.2 0.2 {}
T {weak feedback} 880 1040 0 0 0.2 0.2 {}
N 920 900 1170 900 {lab=wf}
C {lab_wire.sym} 1050 900 0 0 {name=lw8 lab=wf}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 960 3 0 {name=mwkn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 840 1 0 {name=mwkp W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1170 860 1170 940 {lab=wf}
N 1230 860 1230 940 {lab=wl}
N 1230 900 1300 900 {lab=wl}
C {lab_pin.sym} 1300 900 0 1 {name=lw9 lab=wl}
N 1200 820 1200 800 {lab=pcmp}
C {lab_pin.sym} 1200 800 0 1 {name=lw10 lab=pcmp}
N 1200 980 1200 1000 {lab=pcmpb}
C {lab_pin.sym} 1200 1000 0 1 {name=lw11 lab=pcmpb}
T {closes the loop while pcmp is low} 1160 695 0 0 0.2 0.2 {}
T {closes the loop while pcmp is low} 1160 1040 0 0 0.2 0.2 {}
N -200 1370 2000 1370 {lab=vddg}
C {lab_pin.sym} -200 1370 0 0 {name=lh1 lab=vddg}
N -200 1630 2000 1630 {lab=vss}
C {lab_pin.sym} -200 1630 0 0 {name=lh2 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1560 3 0 {name=mhtn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1440 1 0 {name=mhtp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 70 1460 70 1540 {lab=hi_sel}
N 130 1460 130 1540 {lab=hl}
N 0 1500 70 1500 {lab=hi_sel}
N 100 1420 100 1400 {lab=pcmpb}
C {lab_pin.sym} 100 1400 0 1 {name=lh4 lab=pcmpb}
N 100 1580 100 1600 {lab=pcmp}
C {lab_pin.sym} 100 1600 0 1 {name=lh5 lab=pcmp}
T {latch input gate, minimum} 60 1295 0 0 0.2 0.2 {}
T {latch input gate, minimum} 60 1640 0 0 0.2 0.2 {}
N 130 1500 480 1500 {lab=hl}
C {lab_wire.sym} 300 1500 0 0 {name=lh6 lab=hl}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1400 0 0 {name=mhip W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1600 0 0 {name=mhin W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 520 1430 520 1570 {}
N 480 1400 480 1600 {}
T {minimum logic} 480 1295 0 0 0.2 0.2 {}
T {minimum logic} 480 1640 0 0 0.2 0.2 {}
N 520 1500 880 1500 {lab=hlb}
C {lab_wire.sym} 700 1500 0 0 {name=lh7 lab=hlb}
C {sky130_fd_pr/pfet3_01v8.sym} 900 1400 0 0 {name=mhfp W=0.42 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1600 0 0 {name=mhfn W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 920 1430 920 1570 {}
N 880 1400 880 1600 {}
T {weak feedback} 880 1295 0 0 0.2 0.2 {}
T {weak feedback} 880 1640 0 0 0.2 0.2 {}
N 920 1500 1170 1500 {lab=hf}
C {lab_wire.sym} 1050 1500 0 0 {name=lh8 lab=hf}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 1560 3 0 {name=mhkn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 1440 1 0 {name=mhkp W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1170 1460 1170 1540 {lab=hf}
N 1230 1460 1230 1540 {lab=hl}
N 1230 1500 1300 1500 {lab=hl}
C {lab_pin.sym} 1300 1500 0 1 {name=lh9 lab=hl}
N 1200 1420 1200 1400 {lab=pcmp}
C {lab_pin.sym} 1200 1400 0 1 {name=lh10 lab=pcmp}
N 1200 1580 1200 1600 {lab=pcmpb}
C {lab_pin.sym} 1200 1600 0 1 {name=lh11 lab=pcmpb}
T {closes the loop while pcmp is low} 1160 1295 0 0 0.2 0.2 {}
T {closes the loop while pcmp is low} 1160 1640 0 0 0.2 0.2 {}
T {selects and latch enable} -100 1800 0 0 0.5 0.5 {}
N -200 1970 3200 1970 {lab=vddg}
C {lab_pin.sym} -200 1970 0 0 {name=ls1 lab=vddg}
N -200 2230 3200 2230 {lab=vss}
C {lab_pin.sym} -200 2230 0 0 {name=ls2 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 240 2000 0 0 {name=mshp1 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 2070 0 0 {name=mshp2 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 2200 0 0 {name=mshn1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 2200 0 0 {name=mshn2 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 260 2030 260 2040 {lab=shm}
N 260 2100 260 2170 {lab=sel_hi}
N 20 2170 260 2170 {lab=sel_hi}
N -20 2000 -20 2200 {lab=wlb}
N -20 2000 220 2000 {lab=wlb}
N -60 2100 -20 2100 {lab=wlb}
C {lab_pin.sym} -60 2100 0 0 {name=ls3 lab=wlb}
N 180 2070 220 2070 {lab=hlb}
C {lab_pin.sym} 180 2070 0 0 {name=ls4 lab=hlb}
N 180 2200 220 2200 {lab=hlb}
C {lab_pin.sym} 180 2200 0 0 {name=ls5 lab=hlb}
N 260 2100 340 2100 {lab=sel_hi}
C {lab_pin.sym} 340 2100 0 1 {name=ls6 lab=sel_hi}
T {nor of wlb and hlb, stacked} 400 1985 0 0 0.2 0.2 {}
T {stacked pull-up} 400 2055 0 0 0.2 0.2 {}
T {minimum logic} -20 2245 0 0 0.2 0.2 {}
T {minimum logic} 220 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 940 2000 0 0 {name=mslp1 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 2070 0 0 {name=mslp2 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 2200 0 0 {name=msln1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 2200 0 0 {name=msln2 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 960 2030 960 2040 {lab=slm}
N 960 2100 960 2170 {lab=sel_lo}
N 720 2170 960 2170 {lab=sel_lo}
N 680 2000 680 2200 {lab=wlb}
N 680 2000 920 2000 {lab=wlb}
N 640 2100 680 2100 {lab=wlb}
C {lab_pin.sym} 640 2100 0 0 {name=ls7 lab=wlb}
N 880 2070 920 2070 {lab=hl}
C {lab_pin.sym} 880 2070 0 0 {name=ls8 lab=hl}
N 880 2200 920 2200 {lab=hl}
C {lab_pin.sym} 880 2200 0 0 {name=ls9 lab=hl}
N 960 2100 1040 2100 {lab=sel_lo}
C {lab_pin.sym} 1040 2100 0 1 {name=ls10 lab=sel_lo}
T {nor of wlb and hl, stacked} 1100 1985 0 0 0.2 0.2 {}
T {stacked pull-up} 1100 2055 0 0 0.2 0.2 {}
T {minimum logic} 680 2245 0 0 0.2 0.2 {}
T {minimum logic} 920 2245 0 0 0.2 0.2 {}
N 1340 2100 1380 2100 {lab=sel_hi}
C {lab_pin.sym} 1340 2100 0 0 {name=ls11 lab=sel_hi}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 2000 0 0 {name=mshbp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 2200 0 0 {name=mshbn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1420 2030 1420 2170 {}
N 1380 2000 1380 2200 {}
T {minimum logic} 1380 1895 0 0 0.2 0.2 {}
T {minimum logic} 1380 2240 0 0 0.2 0.2 {}
N 1420 2100 1500 2100 {lab=sel_hib}
C {lab_pin.sym} 1500 2100 0 1 {name=ls12 lab=sel_hib}
N 1740 2100 1780 2100 {lab=sel_lo}
C {lab_pin.sym} 1740 2100 0 0 {name=ls13 lab=sel_lo}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 2000 0 0 {name=mslbp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 2200 0 0 {name=mslbn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1820 2030 1820 2170 {}
N 1780 2000 1780 2200 {}
T {minimum logic} 1780 1895 0 0 0.2 0.2 {}
T {minimum logic} 1780 2240 0 0 0.2 0.2 {}
N 1820 2100 1900 2100 {lab=sel_lob}
C {lab_pin.sym} 1900 2100 0 1 {name=ls14 lab=sel_lob}
C {sky130_fd_pr/pfet3_01v8.sym} 2540 2000 0 0 {name=mlep1 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2540 2070 0 0 {name=mlep2 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 2200 0 0 {name=mlen1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2540 2200 0 0 {name=mlen2 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2560 2030 2560 2040 {lab=lem}
N 2560 2100 2560 2170 {lab=le}
N 2320 2170 2560 2170 {lab=le}
N 2280 2000 2280 2200 {lab=pcmpb}
N 2280 2000 2520 2000 {lab=pcmpb}
N 2240 2100 2280 2100 {lab=pcmpb}
C {lab_pin.sym} 2240 2100 0 0 {name=ls15 lab=pcmpb}
N 2480 2070 2520 2070 {lab=az_sel}
C {lab_pin.sym} 2480 2070 0 0 {name=ls16 lab=az_sel}
N 2480 2200 2520 2200 {lab=az_sel}
C {lab_pin.sym} 2480 2200 0 0 {name=ls17 lab=az_sel}
T {nor of pcmpb and az_sel, stacked} 2700 1985 0 0 0.2 0.2 {}
T {stacked pull-up} 2700 2055 0 0 0.2 0.2 {}
T {minimum logic} 2280 2245 0 0 0.2 0.2 {}
T {minimum logic} 2520 2245 0 0 0.2 0.2 {}
N 2560 2100 2880 2100 {lab=le}
C {lab_wire.sym} 2760 2100 0 0 {name=ls18 lab=le}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 2000 0 0 {name=mlebp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 2200 0 0 {name=mlebn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2920 2030 2920 2170 {}
N 2880 2000 2880 2200 {}
T {minimum logic} 2880 1895 0 0 0.2 0.2 {}
T {minimum logic} 2880 2240 0 0 0.2 0.2 {}
N 2920 2100 3000 2100 {lab=leb}
C {lab_pin.sym} 3000 2100 0 1 {name=ls19 lab=leb}
T {stage 1 auto-zero release} -100 2400 0 0 0.5 0.5 {}
T {sample switch control} 900 2400 0 0 0.5 0.5 {}
T {The sample switch opens about 1.5 ns after pcmp falls, after the stage 1 switch
and before out leaves its valid level at 3 ns.} 900 2450 0 0 0.2 0.2 {}
N -200 2570 2700 2570 {lab=vddg}
C {lab_pin.sym} -200 2570 0 0 {name=lr1 lab=vddg}
N -200 2830 3300 2830 {lab=vss}
C {lab_pin.sym} -200 2830 0 0 {name=lr2 lab=vss}
N -60 2700 -20 2700 {lab=az}
C {lab_pin.sym} -60 2700 0 0 {name=lr3 lab=az}
C {sky130_fd_pr/pfet3_01v8.sym} 0 2600 0 0 {name=maz1bp W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 2800 0 0 {name=maz1bn W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 20 2630 20 2770 {}
N -20 2600 -20 2800 {}
T {long channel sets about
0.2 ns per inverter} -20 2475 0 0 0.2 0.2 {}
T {long channel delay} -20 2840 0 0 0.2 0.2 {}
N 20 2700 380 2700 {lab=az1b}
C {lab_wire.sym} 200 2700 0 0 {name=lr4 lab=az1b}
C {sky130_fd_pr/pfet3_01v8.sym} 400 2600 0 0 {name=maz1p_d W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 2800 0 0 {name=maz1n_d W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 420 2630 420 2770 {}
N 380 2600 380 2800 {}
T {long channel delay} 380 2495 0 0 0.2 0.2 {}
T {long channel delay} 380 2840 0 0 0.2 0.2 {}
N 420 2700 500 2700 {lab=az1}
C {lab_pin.sym} 500 2700 0 1 {name=lr5 lab=az1}
N 940 2700 980 2700 {lab=pcmpb}
C {lab_pin.sym} 940 2700 0 0 {name=lr6 lab=pcmpb}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 2600 0 0 {name=msd1p W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 2800 0 0 {name=msd1n W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1020 2630 1020 2770 {}
N 980 2600 980 2800 {}
T {long channel delay} 980 2495 0 0 0.2 0.2 {}
T {long channel delay} 980 2840 0 0 0.2 0.2 {}
N 1020 2700 1380 2700 {lab=sd1}
C {lab_wire.sym} 1200 2700 0 0 {name=lr7 lab=sd1}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 2600 0 0 {name=msd2p W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 2800 0 0 {name=msd2n W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1420 2630 1420 2770 {}
N 1380 2600 1380 2800 {}
T {long channel delay} 1380 2495 0 0 0.2 0.2 {}
T {long channel delay} 1380 2840 0 0 0.2 0.2 {}
N 1420 2700 1780 2700 {lab=sd2}
C {lab_wire.sym} 1600 2700 0 0 {name=lr8 lab=sd2}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 2600 0 0 {name=msd3p W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 2800 0 0 {name=msd3n W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1820 2630 1820 2770 {}
N 1780 2600 1780 2800 {}
T {long channel delay} 1780 2495 0 0 0.2 0.2 {}
T {long channel delay} 1780 2840 0 0 0.2 0.2 {}
N 1820 2700 2180 2700 {lab=sd3}
C {lab_wire.sym} 2000 2700 0 0 {name=lr9 lab=sd3}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 2600 0 0 {name=msd4p W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 2800 0 0 {name=msd4n W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2220 2630 2220 2770 {}
N 2180 2600 2180 2800 {}
T {long channel delay} 2180 2495 0 0 0.2 0.2 {}
T {long channel delay} 2180 2840 0 0 0.2 0.2 {}
N 2220 2700 2580 2700 {lab=sd4}
C {lab_wire.sym} 2400 2700 0 0 {name=lr10 lab=sd4}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 2600 0 0 {name=msmpp W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 2800 0 0 {name=msmpn W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2620 2630 2620 2770 {}
N 2580 2600 2580 2800 {}
T {long channel delay} 2580 2495 0 0 0.2 0.2 {}
T {long channel delay} 2580 2840 0 0 0.2 0.2 {}
N 2620 2700 2980 2700 {lab=smp}
C {lab_wire.sym} 2800 2700 0 0 {name=lr11 lab=smp}
C {sky130_fd_pr/pfet3_01v8.sym} 3000 2600 0 0 {name=msmpbp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 2800 0 0 {name=msmpbn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 3020 2630 3020 2770 {}
N 2980 2600 2980 2800 {}
N 3020 2570 3020 2540 {lab=vdd}
C {lab_pin.sym} 3020 2540 0 0 {name=lr13 lab=vdd}
T {minimum logic, from vdd so that smpb holds the
sample pfet off with test mode off} 3040 2475 0 0 0.2 0.2 {}
T {minimum logic} 2980 2840 0 0 0.2 0.2 {}
N 3020 2700 3100 2700 {lab=smpb}
C {lab_pin.sym} 3100 2700 0 1 {name=lr12 lab=smpb}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 2900 0 0 {name=msmpoff W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 2870 0 1 {name=lr14 lab=smp}
C {lab_pin.sym} 2780 2930 0 1 {name=lr15 lab=vss}
C {lab_pin.sym} 2740 2900 0 0 {name=lr16 lab=enb}
T {holds smp low with test mode off, minimum} 2800 2890 0 0 0.2 0.2 {}
T {stages 2 and 3 release} -100 2950 0 0 0.5 0.5 {}
T {Stages 2 and 3 release on the az_sel fall, and the threshold latch follows the delayed fall. Stage 2 must store
the settled stage 1 output, so its release waits for az_sel instead of following pcmp.} -100 3000 0 0 0.2 0.2 {}
N -200 3170 2300 3170 {lab=vddg}
C {lab_pin.sym} -200 3170 0 0 {name=lq1 lab=vddg}
N -200 3430 2300 3430 {lab=vss}
C {lab_pin.sym} -200 3430 0 0 {name=lq2 lab=vss}
N -60 3300 -20 3300 {lab=az_selb}
C {lab_pin.sym} -60 3300 0 0 {name=lq3 lab=az_selb}
C {sky130_fd_pr/pfet3_01v8.sym} 0 3200 0 0 {name=maz2p_d W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 3400 0 0 {name=maz2n_d W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 20 3230 20 3370 {}
N -20 3200 -20 3400 {}
T {long channel delay} -20 3095 0 0 0.2 0.2 {}
T {long channel delay} -20 3440 0 0 0.2 0.2 {}
N 20 3300 380 3300 {lab=az2}
C {lab_wire.sym} 200 3300 0 0 {name=lq4 lab=az2}
C {sky130_fd_pr/pfet3_01v8.sym} 400 3200 0 0 {name=maz2bp W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 3400 0 0 {name=maz2bn W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 420 3230 420 3370 {}
N 380 3200 380 3400 {}
T {long channel delay} 380 3095 0 0 0.2 0.2 {}
T {long channel delay} 380 3440 0 0 0.2 0.2 {}
N 420 3300 780 3300 {lab=az2b}
C {lab_wire.sym} 600 3300 0 0 {name=lq5 lab=az2b}
C {sky130_fd_pr/pfet3_01v8.sym} 800 3200 0 0 {name=maz3p_d W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 3400 0 0 {name=maz3n_d W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 820 3230 820 3370 {}
N 780 3200 780 3400 {}
T {long channel delay} 780 3095 0 0 0.2 0.2 {}
T {long channel delay} 780 3440 0 0 0.2 0.2 {}
N 820 3300 1180 3300 {lab=az3}
C {lab_wire.sym} 1000 3300 0 0 {name=lq6 lab=az3}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 3200 0 0 {name=maz3bp W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 3400 0 0 {name=maz3bn W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1220 3230 1220 3370 {}
N 1180 3200 1180 3400 {}
T {long channel delay} 1180 3095 0 0 0.2 0.2 {}
T {long channel delay} 1180 3440 0 0 0.2 0.2 {}
N 1220 3300 1580 3300 {lab=az3b}
C {lab_wire.sym} 1400 3300 0 0 {name=lq7 lab=az3b}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 3200 0 0 {name=mazdp W=0.84 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 3400 0 0 {name=mazdn W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1620 3230 1620 3370 {}
N 1580 3200 1580 3400 {}
T {long channel delay} 1580 3095 0 0 0.2 0.2 {}
T {long channel delay} 1580 3440 0 0 0.2 0.2 {}
N 1620 3300 1980 3300 {lab=azd}
C {lab_wire.sym} 1800 3300 0 0 {name=lq8 lab=azd}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 3200 0 0 {name=mazdbp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 3400 0 0 {name=mazdbn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2020 3230 2020 3370 {}
N 1980 3200 1980 3400 {}
T {minimum logic} 1980 3095 0 0 0.2 0.2 {}
T {minimum logic} 1980 3440 0 0 0.2 0.2 {}
N 2020 3300 2100 3300 {lab=azdb}
C {lab_pin.sym} 2100 3300 0 1 {name=lq9 lab=azdb}
T {threshold mux} -460 3930 0 0 0.5 0.5 {}
N 300 4040 300 4560 {lab=th}
C {lab_wire.sym} 300 4180 0 0 {name=la1 lab=th}
N 100 4040 170 4040 {lab=t_ref}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 4100 3 0 {name=mrefn W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 3980 1 0 {name=mrefp W=2 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
N 170 4000 170 4080 {lab=t_ref}
N 230 4000 230 4080 {lab=th}
N 230 4040 300 4040 {lab=th}
N 200 3960 200 3940 {lab=wl}
C {lab_pin.sym} 200 3940 0 1 {name=la2 lab=wl}
N 200 4120 200 4140 {lab=wlb}
C {lab_pin.sym} 200 4140 0 1 {name=la3 lab=wlb}
T {pairs with the nfet} -460 3975 0 0 0.2 0.2 {}
T {low vt, a standard pair barely
conducts at 0.9 V at ss_cold} -460 4070 0 0 0.2 0.2 {}
N 100 4300 170 4300 {lab=t_lo}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 4360 3 0 {name=mlon W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 4240 1 0 {name=mlop W=2 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
N 170 4260 170 4340 {lab=t_lo}
N 230 4260 230 4340 {lab=th}
N 230 4300 300 4300 {lab=th}
N 200 4220 200 4200 {lab=sel_lob}
C {lab_pin.sym} 200 4200 0 1 {name=la4 lab=sel_lob}
N 200 4380 200 4400 {lab=sel_lo}
C {lab_pin.sym} 200 4400 0 1 {name=la5 lab=sel_lo}
T {as t_ref} -460 4235 0 0 0.2 0.2 {}
T {as t_ref} -460 4330 0 0 0.2 0.2 {}
N 100 4560 170 4560 {lab=t_hi}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 4620 3 0 {name=mthin W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 4500 1 0 {name=mthip W=2 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
N 170 4520 170 4600 {lab=t_hi}
N 230 4520 230 4600 {lab=th}
N 230 4560 300 4560 {lab=th}
N 200 4480 200 4460 {lab=sel_hib}
C {lab_pin.sym} 200 4460 0 1 {name=la6 lab=sel_hib}
N 200 4640 200 4660 {lab=sel_hi}
C {lab_pin.sym} 200 4660 0 1 {name=la7 lab=sel_hi}
T {as t_ref} -460 4495 0 0 0.2 0.2 {}
T {as t_ref} -460 4590 0 0 0.2 0.2 {}
T {bottom-plate sample of a} -460 3600 0 0 0.5 0.5 {}
N 100 3780 170 3780 {lab=a}
C {sky130_fd_pr/nfet3_01v8.sym} 200 3840 3 0 {name=msan W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 3720 1 0 {name=msap W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 170 3740 170 3820 {lab=a}
N 230 3740 230 3820 {lab=ab}
N 200 3700 200 3680 {lab=smpb}
C {lab_pin.sym} 200 3680 0 1 {name=la8 lab=smpb}
N 200 3860 200 3880 {lab=smp}
C {lab_pin.sym} 200 3880 0 1 {name=la9 lab=smp}
T {twice the dummy} -460 3715 0 0 0.2 0.2 {}
T {twice the dummy, settles
204 fF in a few ns} -460 3810 0 0 0.2 0.2 {}
N 230 3780 640 3780 {lab=ab}
C {lab_wire.sym} 360 3780 0 0 {name=la10 lab=ab}
C {sky130_fd_pr/nfet3_01v8.sym} 480 3800 3 0 {name=msadn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 3760 1 0 {name=msadp W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 480 3820 480 3840 {lab=smpb}
C {lab_pin.sym} 480 3840 0 1 {name=la11 lab=smpb}
N 560 3740 560 3720 {lab=smp}
C {lab_pin.sym} 560 3720 0 1 {name=la12 lab=smp}
T {half-size dummy on ab} 400 3870 0 0 0.2 0.2 {}
T {half-size dummy on ab} 480 3660 0 0 0.2 0.2 {}
T {input capacitors, top plates on g1} 560 3470 0 0 0.5 0.5 {}
N 640 3580 640 3740 {lab=ab}
N 640 3580 670 3580 {lab=ab}
N 640 3660 670 3660 {lab=ab}
N 730 3580 760 3580 {lab=g1}
N 730 3660 760 3660 {lab=g1}
N 760 3580 760 3740 {lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3580 1 0 {name=cin6 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3660 1 0 {name=cin5 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 640 3740 640 3820 {lab=ab}
N 640 3740 670 3740 {lab=ab}
N 640 3820 670 3820 {lab=ab}
N 730 3740 760 3740 {lab=g1}
N 730 3820 760 3820 {lab=g1}
N 760 3740 760 4420 {lab=g1}
C {lab_wire.sym} 760 3900 0 0 {name=la13 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3740 1 0 {name=cin1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3820 1 0 {name=cin2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 640 3820 640 3980 {lab=ab}
N 640 3900 670 3900 {lab=ab}
N 640 3980 670 3980 {lab=ab}
N 730 3900 760 3900 {lab=g1}
N 730 3980 760 3980 {lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3900 1 0 {name=cin3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3980 1 0 {name=cin4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {six units per side, for the MIM matching
and the sample switch charge left on ab} 620 3515 0 0 0.2 0.2 {}
N 300 4300 640 4300 {lab=th}
N 640 4260 640 4340 {lab=th}
N 640 4260 670 4260 {lab=th}
N 640 4340 670 4340 {lab=th}
N 730 4260 760 4260 {lab=g1}
N 730 4340 760 4340 {lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4260 1 0 {name=cth1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4340 1 0 {name=cth2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 640 4100 640 4260 {lab=th}
N 640 4100 670 4100 {lab=th}
N 640 4180 670 4180 {lab=th}
N 730 4100 760 4100 {lab=g1}
N 730 4180 760 4180 {lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4100 1 0 {name=cth3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4180 1 0 {name=cth4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 640 4340 640 4500 {lab=th}
N 640 4420 670 4420 {lab=th}
N 640 4500 670 4500 {lab=th}
N 730 4420 760 4420 {lab=g1}
N 730 4500 760 4500 {lab=g1}
N 760 4420 760 4500 {lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4420 1 0 {name=cth5 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4500 1 0 {name=cth6 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {equal to the input side} 520 4030 0 0 0.2 0.2 {}
T {th decoupling} 330 4590 0 0 0.5 0.5 {}
T {th is held still while the switches release,
because the charge frozen on ab must not be
taken mid-transient.} 330 4640 0 0 0.2 0.2 {}
N 300 4400 590 4400 {lab=th}
N 380 4400 380 4420 {lab=th}
N 450 4400 450 4420 {lab=th}
N 520 4400 520 4420 {lab=th}
N 590 4400 590 4420 {lab=th}
N 380 4480 590 4480 {lab=vss}
C {lab_pin.sym} 380 4480 0 0 {name=la14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 4450 0 0 {name=cthd1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 4450 0 0 {name=cthd2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 4450 0 0 {name=cthd3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 4450 0 0 {name=cthd4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {four units cut the kick about threefold} 330 4540 0 0 0.2 0.2 {}
T {stage 1} 880 3780 0 0 0.5 0.5 {}
N 940 3910 1080 3910 {lab=vdd1}
C {lab_pin.sym} 940 3910 0 0 {name=la15 lab=vdd1}
N 940 4170 1080 4170 {lab=vss}
C {lab_pin.sym} 940 4170 0 0 {name=la16 lab=vss}
N 760 4040 980 4040 {lab=g1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 3940 0 0 {name=mp1 W=0.84 L=1 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 4140 0 0 {name=mn1 W=0.42 L=1 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 1020 3970 1020 4110 {}
N 980 3940 980 4140 {}
T {low vt keeps the stage above
threshold at 1.62 V and -40 C} 1050 3840 0 0 0.2 0.2 {}
T {long channel for gain
and low current} 1040 4180 0 0 0.2 0.2 {}
N 1020 4040 1300 4040 {lab=o1}
N 1120 4040 1120 4300 {lab=o1}
C {lab_wire.sym} 1200 4040 0 0 {name=la17 lab=o1}
N 760 4300 970 4300 {lab=g1}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 4360 3 0 {name=maz1n W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1000 4240 1 0 {name=maz1p W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8_hvt spiceprefix=X}
N 970 4260 970 4340 {lab=g1}
N 1030 4260 1030 4340 {lab=o1}
N 1030 4300 1120 4300 {lab=o1}
N 1000 4220 1000 4200 {lab=az1b}
C {lab_pin.sym} 1000 4200 0 0 {name=la18 lab=az1b}
N 1000 4380 1000 4400 {lab=az1}
C {lab_pin.sym} 1000 4400 0 1 {name=la19 lab=az1}
T {twice the dummy, high vt, since it holds
up to 1.2 V while th settles after the step} 1060 4250 0 0 0.2 0.2 {}
T {twice the dummy} 1060 4380 0 0 0.2 0.2 {}
N 760 4420 990 4420 {lab=g1}
C {sky130_fd_pr/nfet3_01v8.sym} 860 4440 3 0 {name=mdum1n W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 960 4440 3 0 {name=mdum1p W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8_hvt spiceprefix=X}
N 860 4460 860 4480 {lab=az1b}
C {lab_pin.sym} 860 4480 0 1 {name=la20 lab=az1b}
N 960 4460 960 4480 {lab=az1}
C {lab_pin.sym} 960 4480 0 1 {name=la21 lab=az1}
T {half-size dummy, takes
back the injection} 760 4520 0 0 0.2 0.2 {}
T {half-size dummy} 960 4520 0 0 0.2 0.2 {}
T {stage 2} 1520 3780 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 4040 1 0 {name=cc2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {one unit} 1300 3990 0 0 0.2 0.2 {}
N 1580 3910 1720 3910 {lab=vddg}
C {lab_pin.sym} 1580 3910 0 0 {name=la22 lab=vddg}
N 1580 4170 1720 4170 {lab=vss}
C {lab_pin.sym} 1580 4170 0 0 {name=la23 lab=vss}
N 1360 4040 1620 4040 {lab=g2}
N 1400 4040 1400 4300 {lab=g2}
C {lab_wire.sym} 1480 4040 0 0 {name=la24 lab=g2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1640 3940 0 0 {name=mp2 W=0.84 L=1 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1640 4140 0 0 {name=mn2 W=0.42 L=1 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 1660 3970 1660 4110 {}
N 1620 3940 1620 4140 {}
T {as stage 1} 1690 3860 0 0 0.2 0.2 {}
T {as stage 1} 1680 4180 0 0 0.2 0.2 {}
N 1660 4040 1940 4040 {lab=o2}
N 1760 4040 1760 4300 {lab=o2}
C {lab_wire.sym} 1840 4040 0 0 {name=la25 lab=o2}
N 1400 4300 1610 4300 {lab=g2}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 4360 3 0 {name=maz2n W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 4240 1 0 {name=maz2p W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 1610 4260 1610 4340 {lab=g2}
N 1670 4260 1670 4340 {lab=o2}
N 1670 4300 1760 4300 {lab=o2}
N 1640 4220 1640 4200 {lab=az2b}
C {lab_pin.sym} 1640 4200 0 0 {name=la26 lab=az2b}
N 1640 4380 1640 4400 {lab=az2}
C {lab_pin.sym} 1640 4400 0 1 {name=la27 lab=az2}
T {minimum} 1700 4250 0 0 0.2 0.2 {}
T {minimum, divided by
stage 1 gain} 1560 4430 0 0 0.2 0.2 {}
T {stage 3} 2160 3780 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1970 4040 1 0 {name=cc3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {one unit} 1940 3990 0 0 0.2 0.2 {}
N 2220 3910 4400 3910 {lab=vddg}
C {lab_pin.sym} 2220 3910 0 0 {name=la28 lab=vddg}
N 2220 4170 4400 4170 {lab=vss}
C {lab_pin.sym} 2220 4170 0 0 {name=la29 lab=vss}
N 2000 4040 2260 4040 {lab=g3}
N 2040 4040 2040 4300 {lab=g3}
C {lab_wire.sym} 2120 4040 0 0 {name=la30 lab=g3}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2280 3940 0 0 {name=mp3 W=0.84 L=1 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2280 4140 0 0 {name=mn3 W=0.42 L=1 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 2300 3970 2300 4110 {}
N 2260 3940 2260 4140 {}
T {as stage 1} 2330 3860 0 0 0.2 0.2 {}
T {as stage 1} 2320 4180 0 0 0.2 0.2 {}
N 2300 4040 2480 4040 {lab=o3}
N 2400 4040 2400 4300 {lab=o3}
C {lab_wire.sym} 2360 4040 0 0 {name=la31 lab=o3}
N 2040 4300 2250 4300 {lab=g3}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 4360 3 0 {name=maz3n W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 4240 1 0 {name=maz3p W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2250 4260 2250 4340 {lab=g3}
N 2310 4260 2310 4340 {lab=o3}
N 2310 4300 2400 4300 {lab=o3}
N 2280 4220 2280 4200 {lab=az3b}
C {lab_pin.sym} 2280 4200 0 0 {name=la32 lab=az3b}
N 2280 4380 2280 4400 {lab=az3}
C {lab_pin.sym} 2280 4400 0 1 {name=la33 lab=az3}
T {minimum} 2340 4250 0 0 0.2 0.2 {}
T {minimum} 2340 4380 0 0 0.2 0.2 {}
T {restore levels} 2460 3780 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 3940 0 0 {name=mb1p W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 4140 0 0 {name=mb1n W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2520 3970 2520 4110 {}
N 2480 3940 2480 4140 {}
T {minimum logic} 2480 3870 0 0 0.2 0.2 {}
T {minimum logic} 2480 4180 0 0 0.2 0.2 {}
N 2520 4040 2880 4040 {lab=db}
C {lab_wire.sym} 2700 4040 0 0 {name=la34 lab=db}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 3940 0 0 {name=mb2p W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 4140 0 0 {name=mb2n W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2920 3970 2920 4110 {}
N 2880 3940 2880 4140 {}
T {minimum logic} 2880 3870 0 0 0.2 0.2 {}
T {minimum logic} 2880 4180 0 0 0.2 0.2 {}
N 2920 4040 3080 4040 {lab=dd}
C {lab_wire.sym} 3000 4040 0 0 {name=la35 lab=dd}
T {latch, transparent while le is high} 3060 3780 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3110 4100 3 0 {name=mltn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3110 3980 1 0 {name=mltp W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3080 4000 3080 4080 {lab=dd}
N 3140 4000 3140 4080 {lab=q}
N 3110 3960 3110 3940 {lab=leb}
C {lab_pin.sym} 3110 3940 0 1 {name=la36 lab=leb}
N 3110 4120 3110 4140 {lab=le}
C {lab_pin.sym} 3110 4140 0 1 {name=la37 lab=le}
T {minimum} 3060 3870 0 0 0.2 0.2 {}
T {minimum} 3060 4180 0 0 0.2 0.2 {}
N 3140 4040 3280 4040 {lab=q}
C {lab_wire.sym} 3200 4040 0 0 {name=la38 lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} 3300 3940 0 0 {name=mq1p W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 4140 0 0 {name=mq1n W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 3320 3970 3320 4110 {}
N 3280 3940 3280 4140 {}
T {minimum logic} 3280 3870 0 0 0.2 0.2 {}
T {minimum logic} 3280 4180 0 0 0.2 0.2 {}
N 3320 4040 3680 4040 {lab=qb}
C {lab_wire.sym} 3500 4040 0 0 {name=la39 lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 3700 3940 0 0 {name=mq2p W=0.42 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 4140 0 0 {name=mq2n W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 3720 3970 3720 4110 {}
N 3680 3940 3680 4140 {}
T {weak feedback} 3680 3870 0 0 0.2 0.2 {}
T {weak feedback} 3680 4180 0 0 0.2 0.2 {}
N 3720 4040 3870 4040 {lab=qf}
C {lab_wire.sym} 3800 4040 0 0 {name=la40 lab=qf}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 4100 3 0 {name=mfbn W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3900 3980 1 0 {name=mfbp W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3870 4000 3870 4080 {lab=qf}
N 3930 4000 3930 4080 {lab=q}
N 3930 4040 4000 4040 {lab=q}
C {lab_pin.sym} 4000 4040 0 1 {name=la41 lab=q}
N 3900 3960 3900 3940 {lab=le}
C {lab_pin.sym} 3900 3940 0 1 {name=la42 lab=le}
N 3900 4120 3900 4140 {lab=leb}
C {lab_pin.sym} 3900 4140 0 1 {name=la43 lab=leb}
T {closes the loop while holding} 3860 3860 0 0 0.2 0.2 {}
T {closes the loop while holding} 3860 4180 0 0 0.2 0.2 {}
N 4240 4040 4280 4040 {lab=qb}
C {lab_pin.sym} 4240 4040 0 0 {name=la44 lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 4300 3940 0 0 {name=mop W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4300 4140 0 0 {name=mon W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 4320 3970 4320 4110 {}
N 4280 3940 4280 4140 {}
T {output buffer} 4280 3870 0 0 0.2 0.2 {}
T {output buffer} 4280 4180 0 0 0.2 0.2 {}
N 4320 4040 4420 4040 {lab=dout}
