v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {raises mid for the falling ck edge, near MN1 in strength so that ck keeps a 50 % duty, 0.13 um for a light input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {times the sampler edge through mid, area for its threshold} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {drives the sampler edge, 0.2 um because at 0.13 its length spread moves its threshold, 32 um to keep mid light} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {pulls ck down as fast as MP2 pulls it up, for the duty} 820 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=in}
C {opin.sym} -300 -120 0 0 {name=p4 lab=out}
