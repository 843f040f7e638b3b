* divider candidate for the quadrature budget: the schematic divider with its evaluating and holding pairs at twice the width
.subckt div2_scl vdd vss vbn vbp ckp ckn trim0 trim1 trim2 trim3 trim4 ip in qp qn
*.PININFO vdd:B vss:B vbn:I vbp:I ckp:I ckn:I trim0:I trim1:I trim2:I trim3:I trim4:I ip:O in:O qp:O qn:O
XMA1 A_eval clock_p vss vss sg13_lv_nmos w=24u l=0.16u ng=1 m=1
XMA2 A_hold clock_n vss vss sg13_lv_nmos w=24u l=0.16u ng=1 m=1
XMA3 in qn A_eval vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMA4 ip qp A_eval vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMA5 in ip A_hold vss sg13_lv_nmos w=13.2u l=0.13u ng=1 m=1
XMA6 ip in A_hold vss sg13_lv_nmos w=13.2u l=0.13u ng=1 m=1
XMA7 ip load vdd vdd sg13_lv_pmos w=18u l=0.25u ng=1 m=1
XMA8 in load vdd vdd sg13_lv_pmos w=18u l=0.25u ng=1 m=1
XMB1 B_eval clock_n vss vss sg13_lv_nmos w=24u l=0.16u ng=1 m=1
XMB2 B_hold clock_p vss vss sg13_lv_nmos w=24u l=0.16u ng=1 m=1
XMB3 qn ip B_eval vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMB4 qp in B_eval vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMB5 qn qp B_hold vss sg13_lv_nmos w=13.2u l=0.13u ng=1 m=1
XMB6 qp qn B_hold vss sg13_lv_nmos w=13.2u l=0.13u ng=1 m=1
XMB7 qp load vdd vdd sg13_lv_pmos w=18u l=0.25u ng=1 m=1
XMB8 qn load vdd vdd sg13_lv_pmos w=18u l=0.25u ng=1 m=1
XC1 ckp clock_p cap_cmim w=10u l=10u m=1
XC2 ckn clock_n cap_cmim w=10u l=10u m=1
XR1 tail_bias clock_p vss rppd w=0.5u l=4u m=1 b=0
XR2 tail_bias clock_n vss rppd w=0.5u l=4u m=1 b=0
XM1 load load vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 m=1
XM2 tail_bias load vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 m=1
XM3 tail_bias tail_bias vss vss sg13_lv_nmos w=1u l=0.16u ng=1 m=1
XM4 load vbl vss vss sg13_lv_nmos w=0.5u l=6.5u ng=1 m=26
XM5 load vbl segment0 vss sg13_lv_nmos w=0.5u l=6.5u ng=1 m=8
XM6 segment0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM7 load vbl segment1 vss sg13_lv_nmos w=0.5u l=6.5u ng=1 m=16
XM8 segment1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM9 load vbl segment2 vss sg13_lv_nmos w=0.5u l=6.5u ng=1 m=32
XM10 segment2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM11 load vbl segment3 vss sg13_lv_nmos w=0.5u l=6.5u ng=1 m=64
XM12 segment3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM13 load vbl segment4 vss sg13_lv_nmos w=0.5u l=6.5u ng=1 m=128
XM14 segment4 trim4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM15 vbl vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XM16 vbl vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends
