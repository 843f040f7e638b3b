v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 77.5 -92.5 82.5 -87.5 {name=vdd dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=count0 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=count1 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=count2 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=count3 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=count4 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=count5 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=count6 dir=out}
B 5 77.5 87.5 82.5 92.5 {name=count7 dir=out}
L 4 60 -90 80 -90 {}
T {vdd} 55 -96 0 1 0.2 0.2 {}
L 4 60 -70 80 -70 {}
T {vss} 55 -76 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
L 4 60 -50 80 -50 {}
T {count0} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {count1} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {count2} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {count3} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {count4} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {count5} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
T {count6} 55 64 0 1 0.2 0.2 {}
L 4 60 90 80 90 {}
T {count7} 55 84 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.25 0.25 {}
