v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 60 -10 80 -10 {}
T {vdd} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.25 0.25 {}
