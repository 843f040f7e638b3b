v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vdd dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ref dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=fb dir=in}
B 5 77.5 7.5 82.5 12.5 {name=bb_early dir=out}
B 5 77.5 27.5 82.5 32.5 {name=bb_prop dir=out}
L 4 60 -30 80 -30 {}
T {vdd} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {vss} 55 -16 0 1 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {ref} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {fb} -55 4 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {bb_early} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {bb_prop} 55 24 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
