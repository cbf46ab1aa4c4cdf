v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -70.0 60 -70.0 60 60.0 -60 60.0 -60 -70.0 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vref dir=inout}
L 4 -80 -50.0 -60 -50.0 {}
T {vref} -56 -56.0 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30.0 -60 -30.0 {}
T {vss} -56 -36.0 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in}
L 4 -80 -10.0 -60 -10.0 {}
T {en} -56 -16.0 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=enb dir=in}
L 4 -80 10.0 -60 10.0 {}
T {enb} -56 4.0 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=t_set dir=out}
L 4 -80 30.0 -60 30.0 {}
T {t_set} -56 24.0 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=t_pdlo dir=out}
L 4 80 -50.0 60 -50.0 {}
T {t_pdlo} 56 -56.0 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=t_pdhi dir=out}
L 4 80 -30.0 60 -30.0 {}
T {t_pdhi} 56 -36.0 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=t_ref dir=out}
L 4 80 -10.0 60 -10.0 {}
T {t_ref} 56 -16.0 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=t_lo dir=out}
L 4 80 10.0 60 10.0 {}
T {t_lo} 56 4.0 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=t_hi dir=out}
L 4 80 30.0 60 30.0 {}
T {t_hi} 56 24.0 0 1 0.2 0.2 {}
T {@symname} 0 -90.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 64.0 0 0 0.2 0.2 {hcenter=true}
