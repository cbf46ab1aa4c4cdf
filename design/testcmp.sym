v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80.0 60 -80.0 60 70.0 -60 70.0 -60 -80.0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60.0 -60 -60.0 {}
T {vdd} -56 -66.0 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 4 -80 -40.0 -60 -40.0 {}
T {vss} -56 -46.0 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
L 4 -80 -20.0 -60 -20.0 {}
T {en} -56 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
L 4 -80 0.0 -60 0.0 {}
T {a} -56 -6.0 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t_ref dir=in}
L 4 -80 20.0 -60 20.0 {}
T {t_ref} -56 14.0 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t_lo dir=in}
L 4 -80 40.0 -60 40.0 {}
T {t_lo} -56 34.0 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=t_hi dir=in}
L 4 80 -60.0 60 -60.0 {}
T {t_hi} 56 -66.0 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=pcmp dir=in}
L 4 80 -40.0 60 -40.0 {}
T {pcmp} 56 -46.0 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=az_sel dir=in}
L 4 80 -20.0 60 -20.0 {}
T {az_sel} 56 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=hi_sel dir=in}
L 4 80 0.0 60 0.0 {}
T {hi_sel} 56 -6.0 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=dout dir=out}
L 4 80 20.0 60 20.0 {}
T {dout} 56 14.0 0 1 0.2 0.2 {}
T {@symname} 0 -100.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 74.0 0 0 0.2 0.2 {hcenter=true}
