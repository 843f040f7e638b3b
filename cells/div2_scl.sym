v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 300 60 300 {}
L 4 -60 -20 -60 300 {}
L 4 60 -20 60 300 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
L 4 -80 40 -60 40 {}
T {vbn} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=in}
L 4 -80 60 -60 60 {}
T {vbp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ckp dir=in}
L 4 -80 80 -60 80 {}
T {ckp} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ckn dir=in}
L 4 -80 100 -60 100 {}
T {ckn} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=trim0 dir=in}
L 4 -80 120 -60 120 {}
T {trim0} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim1 dir=in}
L 4 -80 140 -60 140 {}
T {trim1} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim2 dir=in}
L 4 -80 160 -60 160 {}
T {trim2} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim3 dir=in}
L 4 -80 180 -60 180 {}
T {trim3} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim4 dir=in}
L 4 -80 200 -60 200 {}
T {trim4} -55 194 0 0 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=ip dir=out}
L 4 60 220 80 220 {}
T {ip} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=in dir=out}
L 4 60 240 80 240 {}
T {in} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=qp dir=out}
L 4 60 260 80 260 {}
T {qp} 55 254 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=qn dir=out}
L 4 60 280 80 280 {}
T {qn} 55 274 0 1 0.2 0.2 {}
T {@symname} -40 305 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
