* a resolution deck whose device under test names a cell that the netlist lacks
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT D CLK Q VDD VSS nokit_resolver
.include stimulus.sp
