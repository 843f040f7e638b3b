* configuration netlist that also carries the bias cell
.subckt div2_scl vdd vss vbn vbp ckp ckn trim0 trim1 trim2 trim3 trim4 ip in qp qn
rload ip vdd 1k
.ends
.subckt phase_buf vdd vss in out
rload out vdd 1k
.ends
  .subckt Bias_CGM vdd vss en vbn vbp
rload vbn vss 1k
.ends
