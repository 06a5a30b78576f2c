* osh_qlat with the three group clocks apart and its output load, for the close and open study
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
XCORE D D D CLK1 CLK2 CLK3 RESET_B RESET_B RESET_B Q1 Q2 Q3 VDD VSS osh_qcore
XVOTE Q1 Q2 Q3 Q VDD VSS osh_qvote
CQ Q VSS 5f
.include stimulus.sp
