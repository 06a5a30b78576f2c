* hardened d latch, transparent while CLK = 1, with asynchronous active-low reset
* the latch of "Design of a Novel Latch with Quadruple-Node-Upset Recovery for Harsh Radiation
* Hardness" (ITC-Asia 2023), section III.A, rebuilt from its five QNU cases and split into three
* groups with their own clock, reset and data. every device is at the kit's single-device widths
* (nmos 0.74 um, pmos 1.12 um) or at those of the kit cell named with it.
.INCLUDE osh_tlce.cdl
.INCLUDE osh_tg.cdl

* input inverter of a buffer, at the first-stage widths of sg13g2_buf_1, so that it loads a
* storage node less than a full inverter
.SUBCKT osh_inv_small A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
.ENDS

* nand gate at the widths of sg13g2_nand2_1
.SUBCKT osh_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* nand gate at the widths of sg13g2_nand3_1
.SUBCKT osh_nand3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 B net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 net2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* delay stage at the widths and lengths of sg13g2_dlygate4sd3_1, whose two inner stages have a 0.5 um
* channel. four stages of kit-width inverters let LD rise before the gates had closed on a release in
* hold with 20 fF on the local clock nets (reports/close_open.rst).
.SUBCKT osh_delay A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 net2 net1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=500.00n ng=1
MN1 net2 net1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=500.00n ng=1
MP2 net3 net2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=500.00n ng=1
MN2 net3 net2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=500.00n ng=1
MP3 Y net3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Y net3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* buffer set of one group
* the gates take GCLK and GCLKB, and the c-elements take CCLK and CCLKB from GCLKB through one more
* inverter, so at the close CCLK falls only after GCLKB has risen (finding R17). at the open the
* c-elements let go three stages after the gates' nmos turns on, which costs delay but no wrong value.
* the close and open study (reports/close_open.rst) chose this pair over the one pair of the first
* schematic, which overlapped at every close, and over an interlocked generator, which was slower.
* while RESET_B = 0 the gates are held on and LD at 0, so the gates write 0 into the group's X6 nodes
* while the clock-gated c-elements are off, and no reset device sits on a storage node (finding R16).
* LD takes RESET_B directly, so that assertion is fast, and through osh_delay, so that on a release
* in hold it stays at 0 until the gates have closed (finding R18).
.SUBCKT osh_qgroup D CLK RESET_B X6 GCLK GCLKB CCLK CCLKB LD Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I X6:I GCLK:O GCLKB:O CCLK:O CCLKB:O LD:O Q:O VDD:B VSS:B
XI1 CLK CLKN VDD VSS osh_inv
XN1 CLKN RESET_B GCLK VDD VSS osh_nand2
XI2 GCLK GCLKB VDD VSS osh_inv
XI6 GCLKB CCLK VDD VSS osh_inv
XI7 CCLK CCLKB VDD VSS osh_inv
XR1 RESET_B RD VDD VSS osh_delay
XN2 D RESET_B RD DN VDD VSS osh_nand3
XI3 DN LD VDD VSS osh_inv
XI4 X6 QN VDD VSS osh_inv_small
XI5 QN Q VDD VSS osh_inv
.ENDS

* grouped latch core, the storage of every latch of the library
* tlce k reads N(k-4), N(k-3), N(k-2), N(k) and N(k+1), and drives N(k-1), indices modulo 6.
* group g holds T(2g-1) and T(2g) and takes Qg from X6 of T(2g-1). the three taps then lie a
* rotation by two tlces apart, so no group taps another's node and the core keeps its threefold
* symmetry.
.SUBCKT osh_qcore D1 D2 D3 CLK1 CLK2 CLK3 RESET_B1 RESET_B2 RESET_B3 Q1 Q2 Q3 VDD VSS
*.PININFO D1:I D2:I D3:I CLK1:I CLK2:I CLK3:I RESET_B1:I RESET_B2:I RESET_B3:I
*.PININFO Q1:O Q2:O Q3:O VDD:B VSS:B
XB1 D1 CLK1 RESET_B1 X6_1 GCLK1 GCLKB1 CCLK1 CCLKB1 LD1 Q1 VDD VSS osh_qgroup
XB2 D2 CLK2 RESET_B2 X6_3 GCLK2 GCLKB2 CCLK2 CCLKB2 LD2 Q2 VDD VSS osh_qgroup
XB3 D3 CLK3 RESET_B3 X6_5 GCLK3 GCLKB3 CCLK3 CCLKB3 LD3 Q3 VDD VSS osh_qgroup
XG1 LD1 X6_1 GCLK1 GCLKB1 VDD VSS osh_tg
XG2 LD1 X6_2 GCLK1 GCLKB1 VDD VSS osh_tg
XG3 LD2 X6_3 GCLK2 GCLKB2 VDD VSS osh_tg
XG4 LD2 X6_4 GCLK2 GCLKB2 VDD VSS osh_tg
XG5 LD3 X6_5 GCLK3 GCLKB3 VDD VSS osh_tg
XG6 LD3 X6_6 GCLK3 GCLKB3 VDD VSS osh_tg
XT1 N3 N4 N5 N1 N2 CCLK1 CCLKB1 X6_1 N6 VDD VSS osh_tlce
XT2 N4 N5 N6 N2 N3 CCLK1 CCLKB1 X6_2 N1 VDD VSS osh_tlce
XT3 N5 N6 N1 N3 N4 CCLK2 CCLKB2 X6_3 N2 VDD VSS osh_tlce
XT4 N6 N1 N2 N4 N5 CCLK2 CCLKB2 X6_4 N3 VDD VSS osh_tlce
XT5 N1 N2 N3 N5 N6 CCLK3 CCLKB3 X6_5 N4 VDD VSS osh_tlce
XT6 N2 N3 N4 N6 N1 CCLK3 CCLKB3 X6_6 N5 VDD VSS osh_tlce
.ENDS

* inverting majority gate, Y = 0 when two or more of A, B and C are 1, in the mirror form of a
* full adder's carry so that no stack is deeper than two
.SUBCKT osh_minority A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 net2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 net2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y C net2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net3 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B net3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 net4 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net4 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y C net4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* output stage, Y = majority of A, B and C
* one inverter for each wire and an inverting majority gate, so that no node is shared between
* the wires (finding R13)
.SUBCKT osh_qvote A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XI1 A AN VDD VSS osh_inv
XI2 B BN VDD VSS osh_inv
XI3 C CN VDD VSS osh_inv
XM1 AN BN CN Y VDD VSS osh_minority
.ENDS

.SUBCKT osh_qlat D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
XCORE D D D CLK CLK CLK RESET_B RESET_B RESET_B Q1 Q2 Q3 VDD VSS osh_qcore
XVOTE Q1 Q2 Q3 Q VDD VSS osh_qvote
.ENDS
