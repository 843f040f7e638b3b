* divider and phase buffer, as the configuration's netlist holds them
.subckt div2_scl vdd vss vbn vbp ckp ckn trim0 trim1 trim2 trim3 trim4 ip in qp qn
rload ip vdd 1k
.ends
.SUBCKT phase_buf vdd vss in out
rload out vdd 1k
.ENDS
