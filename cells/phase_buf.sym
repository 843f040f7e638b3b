v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {in} -55 34 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
