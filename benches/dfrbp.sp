* resolution of sg13g2_dfrbp_1 as the first of two in series
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT Q QN CLK D VDD VDD VSS sg13g2_dfrbp_1

* the second flop's D input and the short wire to it
XNEXT Q2 QN2 CLK Q VDD VDD VSS sg13g2_dfrbp_1
CQ Q VSS 2f
.include stimulus.sp
