* converter candidate E for the quadrature budget: the self-biased inverter alone, so the path inverts and ck0 follows in
.subckt cml2cmos vdd vss vbp inp inn out tclk
* the release converter's input capacitor, so the divider sees the same series load
XCI1 inp coupled cap_cmim w=7u l=7u m=1
* feedback to the trip point, with XMF2 a resistor of some tens of kOhm
XMF1 coupled vdd out vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMF2 coupled vss out vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
* the only inverter, driving the phase buffer from the divider's slope
XMP1 out coupled vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
XMN1 out coupled vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1
* tclk inverter, as in the release converter
XMP4 tclk out vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
XMN4 tclk out vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
.ends
