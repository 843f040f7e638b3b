# two inverters, nmos row below, pmos row above in one well

device mn1 sg13_lv_nmos {w 3 l 0.13 nf 1 topc 1 botc 0} 1.5 2.8
device mn2 sg13_lv_nmos {w 3 l 0.13 nf 2 topc 1 botc 0 conn_gates 1} 3.6 2.8
device mp1 sg13_lv_pmos {w 4.5 l 0.13 nf 1 topc 0 botc 1} 1.5 8.0
device mp2 sg13_lv_pmos {w 5 l 0.13 nf 2 topc 0 botc 1 conn_gates 1} 3.6 8.0

# substrate tap under the vss rail
rect psd 0.3 0.05 5.5 0.55
rect psc 0.4 0.15 5.4 0.45
rect via1 4.0 0.15 4.4 0.45
rect metal2 4.0 0.15 5.0 0.45
rect via2 4.6 0.15 5.0 0.45

# well and its tap under the vdd rail
rect nwell 0 5.0 5.8 12.0
rect nsd 0.3 11.25 5.5 11.75
rect nsc 0.4 11.35 5.4 11.65
rect via1 1.0 11.35 1.4 11.65
rect metal2 1.0 11.35 2.0 11.65
rect via2 1.6 11.35 2.0 11.65

# vss: sources of mn1 and mn2
rect metal3 0.3 1.8 3.7 2.2
rect via2 1.655 1.8 1.855 2.2
rect via2 3.5 1.8 3.7 2.2
rect metal3 0.3 0.0 0.7 2.2

# vdd: sources of mp1 and mp2
rect metal3 1.655 9.0 5.5 9.4
rect via2 1.655 9.0 1.855 9.4
rect via2 3.5 9.0 3.7 9.4
rect metal3 5.1 9.0 5.5 11.8

# in: gates of the first inverter
rect metal2 1.4 4.375 1.6 5.675

# mid: drains of the first inverter to the gates of the second
rect via2 1.145 3.3 1.345 3.7
rect via2 1.145 6.3 1.345 6.7
rect metal3 1.145 3.3 1.345 6.7
rect metal2 3.245 4.42 3.955 5.38
rect via2 3.5 4.75 3.7 5.05
rect metal3 1.145 4.75 3.7 5.05

# out: drains of the second inverter
rect metal3 2.99 2.9 4.8 3.3
rect via2 2.99 2.9 3.19 3.3
rect via2 4.01 2.9 4.21 3.3
rect metal3 2.99 7.0 4.8 7.4
rect via2 2.99 7.0 3.19 7.4
rect via2 4.01 7.0 4.21 7.4
rect metal3 4.4 2.9 4.8 7.4

pin vss metal3 0 0 5.8 0.6
pin vdd metal3 0 11.2 5.8 11.8
pin in metal2 1.4 4.9 1.6 5.1
pin out metal3 4.4 5.0 4.8 5.4
