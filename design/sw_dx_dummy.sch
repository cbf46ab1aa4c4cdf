v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one finger of s_dx} 110 -260 0 0 0.2 0.2 {}
T {1.05 um, trimmed on the tgate bench with x and d floating} 110 180 0 0 0.2 0.2 {}
N -240 0 -80 0 {lab=a}
N -80 -130 -80 0 {lab=a}
N -80 0 -80 130 {lab=a}
N -80 -130 -30 -130 {lab=a}
N -80 130 -30 130 {lab=a}
N 30 -130 80 -130 {lab=b}
N 30 130 80 130 {lab=b}
N 80 -130 80 0 {lab=b}
N 80 0 80 130 {lab=b}
N 80 0 240 0 {lab=b}
N 0 -170 0 -220 {lab=enb}
N 0 -220 -240 -220 {lab=enb}
N 0 170 0 220 {lab=en}
N 0 220 -240 220 {lab=en}
C {iopin.sym} -240 0 0 1 {name=p1 lab=a}
C {iopin.sym} 240 0 0 0 {name=p2 lab=b}
C {ipin.sym} -240 220 0 0 {name=p3 lab=en}
C {ipin.sym} -240 -220 0 0 {name=p4 lab=enb}
C {iopin.sym} -240 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 300 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 150 3 0 {name=mn W=1.05 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -150 1 0 {name=mp W=5 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
