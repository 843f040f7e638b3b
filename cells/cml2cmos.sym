v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=inp dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=tclk dir=out}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {inp} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {inn} -55 74 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {tclk} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 105 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
