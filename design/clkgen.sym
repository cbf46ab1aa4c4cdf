v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100.0 60 -100.0 60 90.0 -60 90.0 -60 -100.0 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -80.0 -60 -80.0 {}
T {vdd} -56 -86.0 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
L 4 -80 -60.0 -60 -60.0 {}
T {vss} -56 -66.0 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
L 4 -80 -40.0 -60 -40.0 {}
T {clk} -56 -46.0 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p1 dir=out}
L 4 -80 -20.0 -60 -20.0 {}
T {p1} -56 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=p1b dir=out}
L 4 -80 0.0 -60 0.0 {}
T {p1b} -56 -6.0 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p1e dir=out}
L 4 -80 20.0 -60 20.0 {}
T {p1e} -56 14.0 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p1eb dir=out}
L 4 -80 40.0 -60 40.0 {}
T {p1eb} -56 34.0 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p2 dir=out}
L 4 -80 60.0 -60 60.0 {}
T {p2} -56 54.0 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=p2b dir=out}
L 4 80 -80.0 60 -80.0 {}
T {p2b} 56 -86.0 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=pdx dir=out}
L 4 80 -60.0 60 -60.0 {}
T {pdx} 56 -66.0 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=pdxb dir=out}
L 4 80 -40.0 60 -40.0 {}
T {pdxb} 56 -46.0 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pj dir=out}
L 4 80 -20.0 60 -20.0 {}
T {pj} 56 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=pjb dir=out}
L 4 80 0.0 60 0.0 {}
T {pjb} 56 -6.0 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=pug dir=out}
L 4 80 20.0 60 20.0 {}
T {pug} 56 14.0 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=pugb dir=out}
L 4 80 40.0 60 40.0 {}
T {pugb} 56 34.0 0 1 0.2 0.2 {}
T {@symname} 0 -120.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 94.0 0 0 0.2 0.2 {hcenter=true}
