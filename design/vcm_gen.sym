v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40.0 60 -40.0 60 30.0 -60 30.0 -60 -40.0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
L 4 -80 -20.0 -60 -20.0 {}
T {vdd} -56 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 4 -80 0.0 -60 0.0 {}
T {vss} -56 -6.0 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vcm_q dir=out}
L 4 80 -20.0 60 -20.0 {}
T {vcm_q} 56 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vcm_s dir=out}
L 4 80 0.0 60 0.0 {}
T {vcm_s} 56 -6.0 0 1 0.2 0.2 {}
T {@symname} 0 -60.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 34.0 0 0 0.2 0.2 {hcenter=true}
