v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd shunt} -40 -400 0 0 0.5 0.5 {}
T {set shunt} 360 -400 0 0 0.5 0.5 {}
T {common-centroid, abba abba} -40 -340 0 0 0.25 0.25 {}
T {4 x 2.5 kohm per shunt,
wide for matching} 60 -215 0 0 0.2 0.2 {}
T {same unit as pd} 460 -215 0 0 0.2 0.2 {}
N -200 -260 0 -260 {lab=pd}
N 0 -260 0 -230 {lab=pd}
N 0 -170 0 -130 {lab=pda}
N 0 -70 0 -30 {lab=pdb}
N 0 30 0 70 {lab=pdc}
N 0 130 0 200 {lab=vss}
N 20 -200 20 200 {lab=vss}
N -200 -300 400 -300 {lab=set}
N 400 -300 400 -230 {lab=set}
N 400 -170 400 -130 {lab=seta}
N 400 -70 400 -30 {lab=setb}
N 400 30 400 70 {lab=setc}
N 400 130 400 200 {lab=vss}
N 420 -200 420 200 {lab=vss}
N -200 200 600 200 {lab=vss}
C {iopin.sym} -200 -260 0 1 {name=p1 lab=pd}
C {iopin.sym} -200 -300 0 1 {name=p2 lab=set}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 2 0 {name=rpd1 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 -200 2 0 {name=rset1 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 -100 2 0 {name=rset2 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -100 2 0 {name=rpd2 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 0 2 0 {name=rpd3 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 0 2 0 {name=rset3 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 100 2 0 {name=rset4 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 100 2 0 {name=rpd4 W=4 L=29.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_wire.sym} 0 -150 0 0 {name=l1 lab=pda}
C {lab_wire.sym} 0 -50 0 0 {name=l2 lab=pdb}
C {lab_wire.sym} 0 50 0 0 {name=l3 lab=pdc}
C {lab_wire.sym} 400 -150 0 0 {name=l4 lab=seta}
C {lab_wire.sym} 400 -50 0 0 {name=l5 lab=setb}
C {lab_wire.sym} 400 50 0 0 {name=l6 lab=setc}
