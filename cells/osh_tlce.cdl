* three-level c-element of the hardened latch, with the clock-gated c-element that drives its X6 node
* the tlce of "Design of a Novel Latch with Quadruple-Node-Upset Recovery for Harsh Radiation Hardness"
* (ITC-Asia 2023), section III.A. osh_qlat holds six of them. it has no reset device, since the latch
* resets X6 through its transmission gates (finding R16).
.INCLUDE osh_ce2.cdl

* inverter at the widths of sg13g2_inv_1
.SUBCKT osh_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* clock-gated two-input c-element, drives Y only while CLK = 0
* the sizing study (reports/sizing.rst) kept this driver of X6 and the tlce's inverter at the kit's
* single-device widths. every wider candidate also recovered from all 84 single-node strikes at tt and
* ss, and each added width and 7 to 22% to clock-to-q at tt, since both devices load X6.
.SUBCKT osh_cgce2 A B CLK CLKB Y VDD VSS
*.PININFO A:I B:I CLK:I CLKB:I Y:O VDD:B VSS:B
MP0 net1 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net2 A net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B net2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net3 CLKB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net4 A net3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B net4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* three-level c-element
* X1 to X5 are inner storage nodes, and X6 is driven by XC6 while CLK = 0 and written from outside
* while CLK = 1.
.SUBCKT osh_tlce A B C D E CLK CLKB X6 Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I CLK:I CLKB:I X6:B Y:O VDD:B VSS:B
XC1 A B X1 VDD VSS osh_ce2
XC2 B C X2 VDD VSS osh_ce2
XC3 D E X3 VDD VSS osh_ce2
XC4 X1 X2 X4 VDD VSS osh_ce2
XC5 X2 X3 X5 VDD VSS osh_ce2
XC6 X4 X5 CLK CLKB X6 VDD VSS osh_cgce2
XI1 X6 Y VDD VSS osh_inv
.ENDS
