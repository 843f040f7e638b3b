* configuration netlist without the phase buffer
.subckt div2_scl vdd vss vbn vbp ckp ckn trim0 trim1 trim2 trim3 trim4 ip in qp qn
rload ip vdd 1k
.ends
