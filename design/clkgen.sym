v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -110.0 60 -110.0 60 100.0 -60 100.0 -60 -110.0 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
L 4 -80 -90.0 -60 -90.0 {}
T {vdd} -56 -96.0 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
L 4 -80 -70.0 -60 -70.0 {}
T {vss} -56 -76.0 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=clk dir=in}
L 4 -80 -50.0 -60 -50.0 {}
T {clk} -56 -56.0 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=p1 dir=out}
L 4 -80 -30.0 -60 -30.0 {}
T {p1} -56 -36.0 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=p1b dir=out}
L 4 -80 -10.0 -60 -10.0 {}
T {p1b} -56 -16.0 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=p1e dir=out}
L 4 -80 10.0 -60 10.0 {}
T {p1e} -56 4.0 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=p1eb dir=out}
L 4 -80 30.0 -60 30.0 {}
T {p1eb} -56 24.0 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=p2 dir=out}
L 4 -80 50.0 -60 50.0 {}
T {p2} -56 44.0 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=p2b dir=out}
L 4 -80 70.0 -60 70.0 {}
T {p2b} -56 64.0 0 0 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=pdx dir=out}
L 4 80 -90.0 60 -90.0 {}
T {pdx} 56 -96.0 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=pdxb dir=out}
L 4 80 -70.0 60 -70.0 {}
T {pdxb} 56 -76.0 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=pj dir=out}
L 4 80 -50.0 60 -50.0 {}
T {pj} 56 -56.0 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=pjb dir=out}
L 4 80 -30.0 60 -30.0 {}
T {pjb} 56 -36.0 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=pug dir=out}
L 4 80 -10.0 60 -10.0 {}
T {pug} 56 -16.0 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=pugb dir=out}
L 4 80 10.0 60 10.0 {}
T {pugb} 56 4.0 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=pcmp dir=out}
L 4 80 30.0 60 30.0 {}
T {pcmp} 56 24.0 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=pcmpb dir=out}
L 4 80 50.0 60 50.0 {}
T {pcmpb} 56 44.0 0 1 0.2 0.2 {}
T {@symname} 0 -130.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 104.0 0 0 0.2 0.2 {hcenter=true}
