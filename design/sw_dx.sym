v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50.0 60 -50.0 60 40.0 -60 40.0 -60 -50.0 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=inout}
L 4 -80 -30.0 -60 -30.0 {}
T {a} -56 -36.0 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b dir=inout}
L 4 -80 -10.0 -60 -10.0 {}
T {b} -56 -16.0 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 -80 10.0 -60 10.0 {}
T {en} -56 4.0 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=enb dir=in}
L 4 80 -30.0 60 -30.0 {}
T {enb} 56 -36.0 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
L 4 80 -10.0 60 -10.0 {}
T {vdd} 56 -16.0 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 80 10.0 60 10.0 {}
T {vss} 56 4.0 0 1 0.2 0.2 {}
T {@symname} 0 -70.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 44.0 0 0 0.2 0.2 {hcenter=true}
