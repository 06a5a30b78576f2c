* osh_sync2 with a data pin for each resolver, for the split and strike benches
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0

* the three clock and the three reset pins switch together, as in use
XDUT DATA1 DATA2 DATA3 CLK CLK CLK RESET_B RESET_B RESET_B Q VDD VSS osh_sync2_bench
CQ Q VSS 5f
.include stimulus.sp
