* resolution of osh_qdff at its starting sizes
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT D CLK VDD Q VDD VSS osh_qdff
CQ Q VSS 5f
.include stimulus.sp
