v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 120 -60 120 -60 -10 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
L 4 -100 40 -60 40 {}
T {vbp} -55 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 4 -100 60 -60 60 {}
T {en} -55 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outp dir=inout}
L 4 -100 80 -60 80 {}
T {outp} -55 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=outn dir=inout}
L 4 -100 100 -60 100 {}
T {outn} -55 94 0 0 0.2 0.2 {}
T {@symname} -55 125 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
