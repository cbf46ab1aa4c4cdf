v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm_s divider} -120 -820 0 0 0.5 0.5 {}
T {The thevenin resistance sets how fast vcm_s
forgets the kick of d after an overload, which
must be gone before the phase-1 edge. 6.6 kohm
left 0.3 mV at ss_hot (design failure notes,
vcm_s recovery).} -120 -770 0 0 0.2 0.2 {}
T {2 x 3.2 kohm per half,
3.2 kohm thevenin at tt
and 3.8 kohm at ss_hot} 90 -530 0 0 0.2 0.2 {}
T {same unit as the
upper half} 90 -320 0 0 0.2 0.2 {}
T {vcm_q divider} 700 -820 0 0 0.5 0.5 {}
T {21 x 95 kohm per half for 1 Mohm thevenin} 700 -700 0 0 0.2 0.2 {}
T {same unit as the upper half} 700 -250 0 0 0.2 0.2 {}
T {vcm_q decoupling} -120 120 0 0 0.5 0.5 {}
T {Half to vdd and half to vss in identical MIM units, so that vcm_q divides
the supply in the divider's own ratio at every frequency. Decoupled to vss
alone it took 40 us to follow a supply step, and out moved by 8 times its lag.} 900 120 0 0 0.2 0.2 {}
T {16 + 16 x 25 x 25 um, 40.6 pF, a kick from the ota input pair during an overload drifts 16 times slower than on 10 pF} 60 330 0 0 0.2 0.2 {}
T {vcm_s decoupling} -120 -60 0 0 0.5 0.5 {}
T {14 x, 1372 um2 of inverted gate, just over 10 pF at ss_hot} 340 -50 0 0 0.2 0.2 {}
T {vcm_s stays decoupled to vss alone. Its 38 ns time constant at ss_hot
follows a supply step within the step's own sample. A split into MIM units
raised it to 52 ns there (MIM is 11 % high at ss and the 10 pF must hold at
ff), and the signal kicks left on vcm_s moved the gain by -0.22 %.} 1400 -110 0 0 0.2 0.2 {}
N -200 -600 2900 -600 {lab=vdd}
N 0 -600 0 -530 {lab=vdd}
N 0 -470 0 -430 {lab=su1}
N 0 -370 0 -330 {lab=vcm_s}
N 0 -350 150 -350 {lab=vcm_s}
N 0 -270 0 -230 {lab=sl1}
N 0 -170 0 -120 {lab=vss}
N -20 -500 -20 -120 {lab=vss}
N 660 -600 660 -500 {lab=vdd}
N 660 -500 710 -500 {lab=vdd}
N 770 -500 810 -500 {}
N 870 -500 910 -500 {}
N 970 -500 1010 -500 {}
N 1070 -500 1110 -500 {}
N 1170 -500 1210 -500 {}
N 1270 -500 1310 -500 {}
N 1370 -500 1410 -500 {}
N 1470 -500 1510 -500 {}
N 1570 -500 1610 -500 {}
N 1670 -500 1710 -500 {}
N 1770 -500 1810 -500 {}
N 1870 -500 1910 -500 {}
N 1970 -500 2010 -500 {}
N 2070 -500 2110 -500 {}
N 2170 -500 2210 -500 {}
N 2270 -500 2310 -500 {}
N 2370 -500 2410 -500 {}
N 2470 -500 2510 -500 {}
N 2570 -500 2610 -500 {}
N 2670 -500 2710 -500 {}
N 2770 -500 2840 -500 {lab=vcm_q}
N 2840 -500 2840 -300 {lab=vcm_q}
N 2840 -300 2770 -300 {lab=vcm_q}
N 2840 -400 3000 -400 {lab=vcm_q}
N 740 -520 2740 -520 {lab=vss}
N 2670 -300 2710 -300 {}
N 2570 -300 2610 -300 {}
N 2470 -300 2510 -300 {}
N 2370 -300 2410 -300 {}
N 2270 -300 2310 -300 {}
N 2170 -300 2210 -300 {}
N 2070 -300 2110 -300 {}
N 1970 -300 2010 -300 {}
N 1870 -300 1910 -300 {}
N 1770 -300 1810 -300 {}
N 1670 -300 1710 -300 {}
N 1570 -300 1610 -300 {}
N 1470 -300 1510 -300 {}
N 1370 -300 1410 -300 {}
N 1270 -300 1310 -300 {}
N 1170 -300 1210 -300 {}
N 1070 -300 1110 -300 {}
N 970 -300 1010 -300 {}
N 870 -300 910 -300 {}
N 770 -300 810 -300 {}
N 710 -300 660 -300 {lab=vss}
N 660 -300 660 -120 {lab=vss}
N 740 -280 2740 -280 {lab=vss}
N -100 -120 2900 -120 {lab=vss}
N -100 -120 -100 300 {lab=vss}
N 40 -60 2160 -60 {lab=vcm_s}
N 80 -60 80 0 {lab=vcm_s}
N 240 -60 240 0 {lab=vcm_s}
N 400 -60 400 0 {lab=vcm_s}
N 560 -60 560 0 {lab=vcm_s}
N 720 -60 720 0 {lab=vcm_s}
N 880 -60 880 0 {lab=vcm_s}
N 1040 -60 1040 0 {lab=vcm_s}
N 1200 -60 1200 0 {lab=vcm_s}
N 1360 -60 1360 0 {lab=vcm_s}
N 1520 -60 1520 0 {lab=vcm_s}
N 1680 -60 1680 0 {lab=vcm_s}
N 1840 -60 1840 0 {lab=vcm_s}
N 2000 -60 2000 0 {lab=vcm_s}
N 2160 -60 2160 0 {lab=vcm_s}
N 120 -30 120 60 {lab=vss}
N 280 -30 280 60 {lab=vss}
N 440 -30 440 60 {lab=vss}
N 600 -30 600 60 {lab=vss}
N 760 -30 760 60 {lab=vss}
N 920 -30 920 60 {lab=vss}
N 1080 -30 1080 60 {lab=vss}
N 1240 -30 1240 60 {lab=vss}
N 1400 -30 1400 60 {lab=vss}
N 1560 -30 1560 60 {lab=vss}
N 1720 -30 1720 60 {lab=vss}
N 1880 -30 1880 60 {lab=vss}
N 2040 -30 2040 60 {lab=vss}
N 2200 -30 2200 60 {lab=vss}
N -100 60 2300 60 {lab=vss}
N -200 300 2400 300 {lab=vss}
N 40 150 2180 150 {lab=vdd}
N 40 210 2180 210 {lab=vcm_q}
N -100 270 2180 270 {lab=vss}
C {iopin.sym} -200 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {opin.sym} 3000 -400 0 0 {name=p3 lab=vcm_q}
C {opin.sym} 150 -350 0 0 {name=p4 lab=vcm_s}
C {sky130_fd_pr/res_high_po.sym} 0 -500 2 1 {name=rsu1 W=2.85 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -300 2 1 {name=rsl1 W=2.85 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -400 2 1 {name=rsu2 W=2.85 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -200 2 1 {name=rsl2 W=2.85 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 740 -500 1 0 {name=rqu1 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2740 -300 3 0 {name=rql1 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 840 -500 1 0 {name=rqu2 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2640 -300 3 0 {name=rql2 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 940 -500 1 0 {name=rqu3 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2540 -300 3 0 {name=rql3 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1040 -500 1 0 {name=rqu4 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2440 -300 3 0 {name=rql4 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1140 -500 1 0 {name=rqu5 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2340 -300 3 0 {name=rql5 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1240 -500 1 0 {name=rqu6 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2240 -300 3 0 {name=rql6 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1340 -500 1 0 {name=rqu7 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2140 -300 3 0 {name=rql7 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1440 -500 1 0 {name=rqu8 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2040 -300 3 0 {name=rql8 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1540 -500 1 0 {name=rqu9 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1940 -300 3 0 {name=rql9 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1640 -500 1 0 {name=rqu10 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1840 -300 3 0 {name=rql10 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1740 -500 1 0 {name=rqu11 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1740 -300 3 0 {name=rql11 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1840 -500 1 0 {name=rqu12 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1640 -300 3 0 {name=rql12 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1940 -500 1 0 {name=rqu13 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1540 -300 3 0 {name=rql13 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2040 -500 1 0 {name=rqu14 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1440 -300 3 0 {name=rql14 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2140 -500 1 0 {name=rqu15 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1340 -300 3 0 {name=rql15 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2240 -500 1 0 {name=rqu16 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1240 -300 3 0 {name=rql16 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2340 -500 1 0 {name=rqu17 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1140 -300 3 0 {name=rql17 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2440 -500 1 0 {name=rqu18 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1040 -300 3 0 {name=rql18 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2540 -500 1 0 {name=rqu19 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 940 -300 3 0 {name=rql19 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2640 -500 1 0 {name=rqu20 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 840 -300 3 0 {name=rql20 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2740 -500 1 0 {name=rqu21 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 740 -300 3 0 {name=rql21 W=0.69 L=200 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 0 0 0 {name=mcs1 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 0 0 0 {name=mcs2 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 0 0 0 {name=mcs3 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 0 0 0 {name=mcs4 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 740 0 0 0 {name=mcs5 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 0 0 0 {name=mcs6 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 0 0 0 {name=mcs7 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 0 0 0 {name=mcs8 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 0 0 0 {name=mcs9 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 0 0 0 {name=mcs10 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 0 0 0 {name=mcs11 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 0 0 0 {name=mcs12 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2020 0 0 0 {name=mcs13 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 0 0 0 {name=mcs14 W=10 L=9.8 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 0 -450 0 0 {name=l1 lab=su1}
C {lab_wire.sym} 0 -250 0 0 {name=l2 lab=sl1}
C {lab_pin.sym} 2740 -520 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 2740 -280 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 40 -60 0 0 {name=l5 lab=vcm_s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 180 2 0 {name=cqu1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 240 0 0 {name=cql1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 180 2 0 {name=cqu2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 240 0 0 {name=cql2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 180 2 0 {name=cqu3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 240 0 0 {name=cql3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 180 2 0 {name=cqu4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 240 0 0 {name=cql4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 180 2 0 {name=cqu5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 240 0 0 {name=cql5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 180 2 0 {name=cqu6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 240 0 0 {name=cql6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 180 2 0 {name=cqu7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 240 0 0 {name=cql7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 180 2 0 {name=cqu8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 240 0 0 {name=cql8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 180 2 0 {name=cqu9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=cql9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 180 2 0 {name=cqu10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 240 0 0 {name=cql10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 180 2 0 {name=cqu11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 240 0 0 {name=cql11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 180 2 0 {name=cqu12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 240 0 0 {name=cql12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 180 2 0 {name=cqu13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 240 0 0 {name=cql13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 180 2 0 {name=cqu14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 240 0 0 {name=cql14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 180 2 0 {name=cqu15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 240 0 0 {name=cql15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 180 2 0 {name=cqu16 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 240 0 0 {name=cql16 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 150 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 40 210 0 0 {name=l7 lab=vcm_q}
