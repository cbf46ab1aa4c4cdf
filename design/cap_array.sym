v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60.0 60 -60.0 60 50.0 -60 50.0 -60 -60.0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=j dir=inout}
L 4 -80 -40.0 -60 -40.0 {}
T {j} -56 -46.0 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=x dir=inout}
L 4 -80 -20.0 -60 -20.0 {}
T {x} -56 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=inout}
L 4 -80 0.0 -60 0.0 {}
T {d} -56 -6.0 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=r dir=inout}
L 4 -80 20.0 -60 20.0 {}
T {r} -56 14.0 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=inout}
L 4 80 -40.0 60 -40.0 {}
T {out} 56 -46.0 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=s1 dir=inout}
L 4 80 -20.0 60 -20.0 {}
T {s1} 56 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 80 0.0 60 0.0 {}
T {vss} 56 -6.0 0 1 0.2 0.2 {}
T {@symname} 0 -80.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 54.0 0 0 0.2 0.2 {hcenter=true}
