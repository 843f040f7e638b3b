* phase buffer candidate B for the quadrature budget: half the input stage, the release output stage
.subckt phase_buf vdd vss in out
* input stage, its gate is the converter's load
XMP1 mid in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
* sets mid's falling edge
XMN1 mid in vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
* sets ck's rising edge into the lane sampler
XMP2 out mid vdd vdd sg13_lv_pmos w=32u l=0.2u ng=8 m=1
XMN2 out mid vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
.ends
