* two-stage synchroniser, one bit, with its stages linked on three wires
* three resolvers on CLK1 to CLK3 feed three majority gates, and each gate drives one data wire
* of the hardened flop core, so the three wires always carry the same value (finding R21). the
* resolvers have no reset, because they take D again at the next edge (finding R22). the three
* clock and the three reset pins switch together in use.
.INCLUDE osh_qdff.cdl
.INCLUDE osh_resolver.cdl

* each resolver drives input A of one gate, B of the next and C of the third, so that the three
* resolvers see the same load
.SUBCKT osh_sync2 D CLK1 CLK2 CLK3 RESET_B1 RESET_B2 RESET_B3 Q VDD VSS
*.PININFO D:I CLK1:I CLK2:I CLK3:I RESET_B1:I RESET_B2:I RESET_B3:I Q:O VDD:B VSS:B
XR1 D CLK1 R1 VDD VSS osh_resolver
XR2 D CLK2 R2 VDD VSS osh_resolver
XR3 D CLK3 R3 VDD VSS osh_resolver
XM1 R1 R2 R3 D1 VDD VSS osh_majority
XM2 R2 R3 R1 D2 VDD VSS osh_majority
XM3 R3 R1 R2 D3 VDD VSS osh_majority
XCORE D1 D2 D3 CLK1 CLK2 CLK3 RESET_B1 RESET_B2 RESET_B3 Q1 Q2 Q3 VDD VSS osh_qdffcore
XVOTE Q1 Q2 Q3 Q VDD VSS osh_qvote
.ENDS
