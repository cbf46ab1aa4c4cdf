v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 120 -890 0 0 0.6 0.6 {}
T {fold sources} 1450 -890 0 0 0.6 0.6 {}
T {input pair} 1640 -565 0 0 0.6 0.6 {}
T {cascodes} 2290 -570 0 0 0.6 0.6 {}
T {mirror} 1440 -95 0 0 0.6 0.6 {}
T {pmos cascode booster} 3000 -890 0 0 0.6 0.6 {}
T {nmos cascode booster} 4080 -890 0 0 0.6 0.6 {}
T {10 uA} 110 -280 0 0 0.3 0.3 {}
T {5 uA} 360 -460 0 0 0.3 0.3 {}
T {2.5 uA} 610 -360 0 0 0.3 0.3 {}
T {3 uA} 860 -640 0 0 0.3 0.3 {}
T {42 uA} 1260 -775 0 0 0.3 0.3 {}
T {42 uA} 2140 -775 0 1 0.3 0.3 {}
T {14 uA} 1260 -570 0 0 0.3 0.3 {}
T {14 uA} 2140 -570 0 1 0.3 0.3 {}
T {57 uA} 1720 -350 0 0 0.3 0.3 {}
T {2 uA} 2810 -775 0 0 0.3 0.3 {}
T {2 uA} 3690 -775 0 1 0.3 0.3 {}
T {1 uA} 2810 -570 0 0 0.3 0.3 {}
T {1 uA} 3690 -570 0 1 0.3 0.3 {}
T {2 uA} 3270 -350 0 0 0.3 0.3 {}
T {2 uA} 4460 -750 0 0 0.3 0.3 {}
T {1 uA} 4260 -440 0 0 0.3 0.3 {}
T {1 uA} 4640 -440 0 1 0.3 0.3 {}
T {1 uA/sq diode, unit for
every nmos copy} 90 -85 0 1 0.2 0.2 {}
T {5 uA into the pmos diode} 360 -85 0 0 0.2 0.2 {}
T {same density as the fold
sources} 340 -785 0 1 0.2 0.2 {}
T {2.5 uA for the pmos cascode
bias} 610 -85 0 0 0.2 0.2 {}
T {same density as mpc1 and
mpc2} 590 -585 0 1 0.2 0.2 {}
T {fold source vds, 0.2 V at ss_hot,
leaves mpc2 its vdsat at out high} 615 -780 0 0 0.2 0.2 {}
T {3 uA for the nmos cascode
bias} 860 -785 0 0 0.2 0.2 {}
T {same density as mnc1 and
mnc2} 840 -345 0 1 0.2 0.2 {}
T {mirror vds, 0.22 V at ss_hot,
leaves mnc2 its vdsat at out low} 865 -85 0 0 0.2 0.2 {}
T {57 uA at 1 uA/sq, above a fold source,
so a full swing collapses fp1 (vcm_q 40 pF)} 1720 -215 0 0 0.2 0.2 {}
T {weak inversion for gm/id,
90 fF at inn} 1580 -405 0 1 0.2 0.2 {}
T {matched to m1} 1840 -405 0 0 0.2 0.2 {}
T {42 uA, vov 0.1 V keeps its
noise well under the pair's} 1240 -785 0 1 0.2 0.2 {}
T {matched to mp1} 2160 -785 0 0 0.2 0.2 {}
T {long enough to keep its gain
near the edge at out high} 1240 -585 0 1 0.2 0.2 {}
T {boosted, matched to mpc1} 2160 -585 0 0 0.2 0.2 {}
T {1 uA/sq keeps vgs low} 1240 -345 0 1 0.2 0.2 {}
T {boosted, matched to mnc1} 2160 -345 0 0 0.2 0.2 {}
T {14 uA, vov 0.24 V keeps its
noise low, small gate for the pole} 1240 -85 0 1 0.2 0.2 {}
T {matched to mn1} 2160 -85 0 0 0.2 0.2 {}
T {2 uA fold source} 2790 -785 0 1 0.2 0.2 {}
T {matched to mbs1} 3710 -785 0 0 0.2 0.2 {}
T {1 uA at the mpc density} 2790 -585 0 1 0.2 0.2 {}
T {matched to mbc1} 3710 -585 0 0 0.2 0.2 {}
T {long for gain at out high} 2790 -85 0 1 0.2 0.2 {}
T {matched to mbl3} 3710 -85 0 0 0.2 0.2 {}
T {reference side} 3130 -405 0 1 0.2 0.2 {}
T {inverting side senses fp2} 3390 -405 0 0 0.2 0.2 {}
T {2 uA tail} 3270 -215 0 0 0.2 0.2 {}
T {holds the booster crossover
well under its mirror pole} 3915 -400 0 0 0.2 0.2 {}
T {2 uA tail} 4460 -785 0 0 0.2 0.2 {}
T {high vt keeps the tail out
of triode} 4260 -525 0 0 0.2 0.2 {}
T {inverting side senses sn2} 4640 -525 0 1 0.2 0.2 {}
T {long for booster gain} 4240 -85 0 1 0.2 0.2 {}
T {matched to mbl1} 4660 -85 0 0 0.2 0.2 {}
T {holds the booster crossover
well under its mirror pole} 4865 -200 0 0 0.2 0.2 {}
N -40 -900 4900 -900 {}
N -40 0 4900 0 {}
N -40 -300 100 -300 {}
N 100 -300 100 -200 {}
N 100 -200 100 -150 {}
N 100 -200 180 -200 {}
N 180 -200 180 -120 {}
N 140 -120 180 -120 {}
N 180 -120 310 -120 {}
N 100 -90 100 0 {}
N 350 -850 350 -900 {}
N 390 -820 430 -820 {}
N 430 -820 430 -740 {}
N 430 -740 350 -740 {}
N 350 -790 350 -740 {}
N 350 -740 350 -150 {}
N 350 -90 350 0 {}
N 600 -850 600 -900 {}
N 600 -790 600 -720 {}
N 600 -720 600 -650 {}
N 600 -720 660 -720 {}
N 640 -620 680 -620 {}
N 680 -620 680 -540 {}
N 680 -540 600 -540 {}
N 600 -590 600 -540 {}
N 600 -540 600 -150 {}
N 520 -120 560 -120 {}
N 600 -90 600 0 {}
N 850 -850 850 -900 {}
N 770 -820 810 -820 {}
N 850 -790 850 -460 {}
N 850 -460 850 -410 {}
N 890 -380 930 -380 {}
N 930 -380 930 -460 {}
N 930 -460 850 -460 {}
N 850 -350 850 -250 {}
N 850 -250 850 -150 {}
N 850 -250 910 -250 {}
N 830 -120 810 -120 {}
N 810 -120 810 -60 {}
N 810 -60 850 -60 {}
N 850 -90 850 -60 {}
N 850 -60 850 0 {}
N 1250 -850 1250 -900 {}
N 1250 -790 1250 -720 {}
N 1250 -720 1250 -650 {}
N 1250 -590 1250 -500 {}
N 1250 -500 1250 -410 {}
N 1250 -350 1250 -250 {}
N 1250 -250 1250 -150 {}
N 1250 -250 1310 -250 {}
N 1250 -90 1250 0 {}
N 1290 -620 1330 -620 {}
N 1290 -380 1330 -380 {}
N 1250 -500 1400 -500 {}
N 1400 -500 1400 -120 {}
N 1290 -120 1400 -120 {}
N 1400 -120 2110 -120 {}
N 1290 -820 1710 -820 {}
N 1710 -820 2110 -820 {}
N 1500 -440 1570 -440 {}
N 1850 -440 1950 -440 {}
N 1610 -470 1610 -720 {}
N 1610 -720 1250 -720 {}
N 1810 -470 1810 -720 {}
N 1810 -720 2150 -720 {}
N 1610 -410 1610 -380 {}
N 1610 -380 1710 -380 {}
N 1710 -380 1810 -380 {}
N 1810 -380 1810 -410 {}
N 1710 -380 1710 -280 {}
N 1630 -250 1670 -250 {}
N 1710 -220 1710 0 {}
N 2150 -850 2150 -900 {}
N 2150 -790 2150 -720 {}
N 2150 -720 2150 -650 {}
N 2150 -590 2150 -500 {}
N 2150 -500 2150 -410 {}
N 2150 -500 2400 -500 {}
N 2070 -620 2110 -620 {}
N 2070 -380 2110 -380 {}
N 2150 -350 2150 -250 {}
N 2150 -250 2150 -150 {}
N 2150 -250 2210 -250 {}
N 2150 -90 2150 0 {}
N 2800 -850 2800 -900 {}
N 2800 -790 2800 -720 {}
N 2800 -720 2800 -650 {}
N 2800 -590 2800 -500 {}
N 2800 -500 2800 -150 {}
N 2800 -90 2800 0 {}
N 2840 -620 2880 -620 {}
N 2800 -500 2950 -500 {}
N 2950 -500 2950 -120 {}
N 2840 -120 2950 -120 {}
N 2950 -120 3660 -120 {}
N 2840 -820 3260 -820 {}
N 3260 -820 3660 -820 {}
N 3050 -440 3120 -440 {}
N 3400 -440 3500 -440 {}
N 3160 -470 3160 -720 {}
N 3160 -720 2800 -720 {}
N 3360 -470 3360 -720 {}
N 3360 -720 3700 -720 {}
N 3160 -410 3160 -380 {}
N 3160 -380 3260 -380 {}
N 3260 -380 3360 -380 {}
N 3360 -380 3360 -410 {}
N 3260 -380 3260 -280 {}
N 3180 -250 3220 -250 {}
N 3260 -220 3260 0 {}
N 3700 -850 3700 -900 {}
N 3700 -790 3700 -720 {}
N 3700 -720 3700 -650 {}
N 3700 -590 3700 -500 {}
N 3700 -500 3700 -150 {}
N 3700 -90 3700 0 {}
N 3620 -620 3660 -620 {}
N 3700 -500 3900 -500 {}
N 3900 -500 3900 -470 {}
N 3900 -410 3900 0 {}
N 4450 -850 4450 -900 {}
N 4370 -820 4410 -820 {}
N 4450 -790 4450 -680 {}
N 4250 -680 4450 -680 {}
N 4450 -680 4650 -680 {}
N 4250 -680 4250 -590 {}
N 4650 -680 4650 -590 {}
N 4150 -560 4210 -560 {}
N 4690 -560 4750 -560 {}
N 4250 -530 4250 -300 {}
N 4250 -300 4250 -150 {}
N 4250 -300 4370 -300 {}
N 4370 -300 4370 -120 {}
N 4290 -120 4370 -120 {}
N 4370 -120 4610 -120 {}
N 4650 -530 4650 -300 {}
N 4650 -300 4650 -150 {}
N 4650 -300 4850 -300 {}
N 4850 -300 4850 -270 {}
N 4850 -210 4850 0 {}
N 4250 -90 4250 0 {}
N 4650 -90 4650 0 {}
C {iopin.sym} -40 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 -300 0 0 {name=p3 lab=ibias}
C {ipin.sym} 1500 -440 0 0 {name=p4 lab=inp}
C {ipin.sym} 1950 -440 0 1 {name=p5 lab=inn}
C {opin.sym} 2400 -500 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 120 -120 0 1 {name=mb0 W=10 L=1 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 330 -120 0 0 {name=mb1 W=5 L=1 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 370 -820 0 1 {name=mb2 W=9.2 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 580 -120 0 0 {name=mb3 W=2.5 L=1 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 620 -620 0 1 {name=mb4 W=14.4 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 -820 0 0 {name=rb1 W=0.35 L=78 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 830 -820 0 0 {name=mb5 W=4.6 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 870 -380 0 1 {name=mb6 W=3.5 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 850 -120 2 1 {name=rb2 W=0.35 L=70 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1690 -250 0 0 {name=mt W=60 L=1 nf=6 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1590 -440 0 0 {name=m1 W=48 L=0.5 nf=8 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1830 -440 0 1 {name=m2 W=48 L=0.5 nf=8 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1270 -820 0 1 {name=mp1 W=80 L=1 nf=8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2130 -820 0 0 {name=mp2 W=80 L=1 nf=8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1270 -620 0 1 {name=mpc1 W=60 L=0.5 nf=6 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2130 -620 0 0 {name=mpc2 W=60 L=0.5 nf=6 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1270 -380 0 1 {name=mnc1 W=12 L=0.5 nf=2 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2130 -380 0 0 {name=mnc2 W=12 L=0.5 nf=2 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1270 -120 0 1 {name=mn1 W=5 L=1.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2130 -120 0 0 {name=mn2 W=5 L=1.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4430 -820 0 0 {name=mbt1 W=3.6 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4230 -560 0 0 {name=mbi1 W=4 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4670 -560 0 1 {name=mbi2 W=4 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4270 -120 0 1 {name=mbl1 W=1 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4630 -120 0 0 {name=mbl2 W=1 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 -240 0 0 {name=cgn W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3240 -250 0 0 {name=mbt2 W=2 L=1 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3140 -440 0 0 {name=mbi3 W=4 L=1 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 -440 0 1 {name=mbi4 W=4 L=1 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2820 -820 0 1 {name=mbs1 W=3.6 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 -820 0 0 {name=mbs2 W=3.6 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2820 -620 0 1 {name=mbc1 W=3 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3680 -620 0 0 {name=mbc2 W=3 L=0.5 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 -120 0 1 {name=mbl3 W=1 L=4 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3680 -120 0 0 {name=mbl4 W=1 L=4 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -440 0 0 {name=cgp W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} 400 -740 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 660 -720 0 1 {name=l2 lab=zp}
C {lab_wire.sym} 650 -540 0 0 {name=l3 lab=vcp}
C {lab_pin.sym} 580 -820 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 520 -120 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 770 -820 0 0 {name=l6 lab=vbp}
C {lab_wire.sym} 900 -460 0 0 {name=l7 lab=vcn}
C {lab_pin.sym} 910 -250 0 1 {name=l8 lab=yn}
C {lab_wire.sym} 1710 -820 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 1330 -620 0 1 {name=l10 lab=vcp}
C {lab_pin.sym} 1330 -380 0 1 {name=l11 lab=vcn}
C {lab_wire.sym} 1340 -500 0 0 {name=l12 lab=d1}
C {lab_pin.sym} 1310 -250 0 1 {name=l13 lab=sn1}
C {lab_wire.sym} 1440 -720 0 0 {name=l14 lab=fp1}
C {lab_wire.sym} 2000 -720 0 0 {name=l15 lab=fp2}
C {lab_wire.sym} 1670 -380 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 1630 -250 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 2070 -620 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 2070 -380 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 2210 -250 0 1 {name=l20 lab=sn2}
C {lab_pin.sym} 2880 -620 0 1 {name=l21 lab=vcp}
C {lab_wire.sym} 2890 -500 0 0 {name=l22 lab=bo1}
C {lab_wire.sym} 3260 -820 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 3050 -440 0 0 {name=l24 lab=zp}
C {lab_pin.sym} 3500 -440 0 1 {name=l25 lab=fp2}
C {lab_wire.sym} 2990 -720 0 0 {name=l26 lab=bf1}
C {lab_wire.sym} 3540 -720 0 0 {name=l27 lab=bf2}
C {lab_wire.sym} 3210 -380 0 0 {name=l28 lab=tb2}
C {lab_pin.sym} 3180 -250 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 3620 -620 0 0 {name=l30 lab=vcp}
C {lab_wire.sym} 3810 -500 0 0 {name=l31 lab=gp}
C {lab_pin.sym} 4370 -820 0 0 {name=l32 lab=vbp}
C {lab_wire.sym} 4350 -680 0 0 {name=l33 lab=tb1}
C {lab_pin.sym} 4150 -560 0 0 {name=l34 lab=yn}
C {lab_pin.sym} 4750 -560 0 1 {name=l35 lab=sn2}
C {lab_wire.sym} 4320 -300 0 0 {name=l36 lab=bd1}
C {lab_wire.sym} 4760 -300 0 0 {name=l37 lab=gn}
C {sky130_fd_pr/nfet3_01v8.sym} 780 -720 0 0 {name=mcz W=8 L=8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 660 -720 760 -720 {lab=zp}
N 800 -750 800 -690 {lab=vss}
C {lab_pin.sym} 800 -690 0 1 {name=l_mcz lab=vss}
T {filters the noise
of the zp reference} 690 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -250 0 0 {name=mcy W=8 L=8 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 910 -250 1000 -250 {lab=yn}
N 1040 -280 1040 -220 {lab=vdd}
C {lab_pin.sym} 1040 -220 0 1 {name=l_mcy lab=vdd}
T {filters the noise
of the yn reference} 1070 -210 0 0 0.2 0.2 {}
