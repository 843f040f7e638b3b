* converter candidate B for the quadrature budget: A with both inverters at twice the width
.subckt cml2cmos vdd vss vbp inp inn out tclk
* the release converter's input capacitor, so the divider sees the same series load
XCI1 inp coupled cap_cmim w=7u l=7u m=1
* feedback to the trip point, with XMF2 a resistor of some tens of kOhm
XMF1 coupled vdd stage1 vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMF2 coupled vss stage1 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
* first inverter, self-biased at its trip point
XMP1 stage1 coupled vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
* first inverter, sets the falling edge from the divider's slope
XMN1 stage1 coupled vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* output inverter, sets cmos's rising edge into the phase buffer
XMP3 out stage1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 m=1
XMN3 out stage1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
* tclk inverter, as in the release converter
XMP4 tclk out vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
XMN4 tclk out vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
.ends
