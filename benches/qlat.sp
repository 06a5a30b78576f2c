* osh_qlat with its output load, for the strike and timing benches of the sizing study
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT D CLK VDD Q VDD VSS osh_qlat
CQ Q VSS 5f
.include stimulus.sp
