v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 1000 -60 1000 -60 -10 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
L 4 -100 40 -60 40 {}
T {outp} -55 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=inout}
L 4 -100 60 -60 60 {}
T {outn} -55 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=f0 dir=in}
L 4 -100 80 -60 80 {}
T {f0} -55 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=f1 dir=in}
L 4 -100 100 -60 100 {}
T {f1} -55 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=f2 dir=in}
L 4 -100 120 -60 120 {}
T {f2} -55 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=f3 dir=in}
L 4 -100 140 -60 140 {}
T {f3} -55 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=f4 dir=in}
L 4 -100 160 -60 160 {}
T {f4} -55 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=f5 dir=in}
L 4 -100 180 -60 180 {}
T {f5} -55 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=f6 dir=in}
L 4 -100 200 -60 200 {}
T {f6} -55 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=f7 dir=in}
L 4 -100 220 -60 220 {}
T {f7} -55 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=f8 dir=in}
L 4 -100 240 -60 240 {}
T {f8} -55 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=f9 dir=in}
L 4 -100 260 -60 260 {}
T {f9} -55 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=f10 dir=in}
L 4 -100 280 -60 280 {}
T {f10} -55 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=f11 dir=in}
L 4 -100 300 -60 300 {}
T {f11} -55 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=f12 dir=in}
L 4 -100 320 -60 320 {}
T {f12} -55 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=f13 dir=in}
L 4 -100 340 -60 340 {}
T {f13} -55 334 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=f14 dir=in}
L 4 -100 360 -60 360 {}
T {f14} -55 354 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=f15 dir=in}
L 4 -100 380 -60 380 {}
T {f15} -55 374 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=f16 dir=in}
L 4 -100 400 -60 400 {}
T {f16} -55 394 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=f17 dir=in}
L 4 -100 420 -60 420 {}
T {f17} -55 414 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=f18 dir=in}
L 4 -100 440 -60 440 {}
T {f18} -55 434 0 0 0.2 0.2 {}
B 5 -102.5 457.5 -97.5 462.5 {name=f19 dir=in}
L 4 -100 460 -60 460 {}
T {f19} -55 454 0 0 0.2 0.2 {}
B 5 -102.5 477.5 -97.5 482.5 {name=f20 dir=in}
L 4 -100 480 -60 480 {}
T {f20} -55 474 0 0 0.2 0.2 {}
B 5 -102.5 497.5 -97.5 502.5 {name=f21 dir=in}
L 4 -100 500 -60 500 {}
T {f21} -55 494 0 0 0.2 0.2 {}
B 5 -102.5 517.5 -97.5 522.5 {name=f22 dir=in}
L 4 -100 520 -60 520 {}
T {f22} -55 514 0 0 0.2 0.2 {}
B 5 -102.5 537.5 -97.5 542.5 {name=f23 dir=in}
L 4 -100 540 -60 540 {}
T {f23} -55 534 0 0 0.2 0.2 {}
B 5 -102.5 557.5 -97.5 562.5 {name=f24 dir=in}
L 4 -100 560 -60 560 {}
T {f24} -55 554 0 0 0.2 0.2 {}
B 5 -102.5 577.5 -97.5 582.5 {name=f25 dir=in}
L 4 -100 580 -60 580 {}
T {f25} -55 574 0 0 0.2 0.2 {}
B 5 -102.5 597.5 -97.5 602.5 {name=f26 dir=in}
L 4 -100 600 -60 600 {}
T {f26} -55 594 0 0 0.2 0.2 {}
B 5 -102.5 617.5 -97.5 622.5 {name=f27 dir=in}
L 4 -100 620 -60 620 {}
T {f27} -55 614 0 0 0.2 0.2 {}
B 5 -102.5 637.5 -97.5 642.5 {name=f28 dir=in}
L 4 -100 640 -60 640 {}
T {f28} -55 634 0 0 0.2 0.2 {}
B 5 -102.5 657.5 -97.5 662.5 {name=f29 dir=in}
L 4 -100 660 -60 660 {}
T {f29} -55 654 0 0 0.2 0.2 {}
B 5 -102.5 677.5 -97.5 682.5 {name=f30 dir=in}
L 4 -100 680 -60 680 {}
T {f30} -55 674 0 0 0.2 0.2 {}
B 5 -102.5 697.5 -97.5 702.5 {name=f31 dir=in}
L 4 -100 700 -60 700 {}
T {f31} -55 694 0 0 0.2 0.2 {}
B 5 -102.5 717.5 -97.5 722.5 {name=f32 dir=in}
L 4 -100 720 -60 720 {}
T {f32} -55 714 0 0 0.2 0.2 {}
B 5 -102.5 737.5 -97.5 742.5 {name=f33 dir=in}
L 4 -100 740 -60 740 {}
T {f33} -55 734 0 0 0.2 0.2 {}
B 5 -102.5 757.5 -97.5 762.5 {name=f34 dir=in}
L 4 -100 760 -60 760 {}
T {f34} -55 754 0 0 0.2 0.2 {}
B 5 -102.5 777.5 -97.5 782.5 {name=f35 dir=in}
L 4 -100 780 -60 780 {}
T {f35} -55 774 0 0 0.2 0.2 {}
B 5 -102.5 797.5 -97.5 802.5 {name=f36 dir=in}
L 4 -100 800 -60 800 {}
T {f36} -55 794 0 0 0.2 0.2 {}
B 5 -102.5 817.5 -97.5 822.5 {name=f37 dir=in}
L 4 -100 820 -60 820 {}
T {f37} -55 814 0 0 0.2 0.2 {}
B 5 -102.5 837.5 -97.5 842.5 {name=f38 dir=in}
L 4 -100 840 -60 840 {}
T {f38} -55 834 0 0 0.2 0.2 {}
B 5 -102.5 857.5 -97.5 862.5 {name=f39 dir=in}
L 4 -100 860 -60 860 {}
T {f39} -55 854 0 0 0.2 0.2 {}
B 5 -102.5 877.5 -97.5 882.5 {name=f40 dir=in}
L 4 -100 880 -60 880 {}
T {f40} -55 874 0 0 0.2 0.2 {}
B 5 -102.5 897.5 -97.5 902.5 {name=f41 dir=in}
L 4 -100 900 -60 900 {}
T {f41} -55 894 0 0 0.2 0.2 {}
B 5 -102.5 917.5 -97.5 922.5 {name=f42 dir=in}
L 4 -100 920 -60 920 {}
T {f42} -55 914 0 0 0.2 0.2 {}
B 5 -102.5 937.5 -97.5 942.5 {name=f43 dir=in}
L 4 -100 940 -60 940 {}
T {f43} -55 934 0 0 0.2 0.2 {}
B 5 -102.5 957.5 -97.5 962.5 {name=f44 dir=in}
L 4 -100 960 -60 960 {}
T {f44} -55 954 0 0 0.2 0.2 {}
B 5 -102.5 977.5 -97.5 982.5 {name=f45 dir=in}
L 4 -100 980 -60 980 {}
T {f45} -55 974 0 0 0.2 0.2 {}
T {@symname} -55 1005 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
