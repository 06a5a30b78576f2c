* resolution of osh_resolver at its load in osh_sync2
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT D CLK Q VDD VSS osh_resolver

* the resolver drives one input of each of the three majority gates of its bit. the other two
* inputs are at 1 and 0, so each gate follows Q, as it does when this resolver decides the bit.
XM1 Q VDD VSS Y VDD VSS osh_majority
XM2 VSS Q VDD Y2 VDD VSS osh_majority
XM3 VDD VSS Q Y3 VDD VSS osh_majority

* the wire from the resolver to the three gates, which lie at least 10 um apart
CQ Q VSS 5f
CY Y VSS 2f
CY2 Y2 VSS 2f
CY3 Y3 VSS 2f
.include stimulus.sp
