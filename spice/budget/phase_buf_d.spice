* phase buffer candidate D for the quadrature budget: A with a smaller input stage
.subckt phase_buf vdd vss in out
* input stage, its gate is the converter's load
XMP1 mid in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
* sets mid's falling edge
XMN1 mid in vss vss sg13_lv_nmos w=7u l=0.13u ng=2 m=1
* sets ck's rising edge into the lane sampler
XMP2 out mid vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1
XMN2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1
.ends
