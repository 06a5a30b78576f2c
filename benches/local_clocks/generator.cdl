* osh_qgroup and osh_qcore with an interlocked non-overlapping generator, for the close and open study

* nor gate at the widths of sg13g2_nor2_1
.SUBCKT osh_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* OPEN is high while CLK = 1 or RESET_B = 0. each cross-coupled gate reads the net of the other pair
* that switches last: the gates' pmos clock GCLKB falls only once CCLK has risen, after CCLKB, and the
* c-elements' nmos clock CCLKB rises only once GCLK has fallen, after GCLKB (finding R17).
.SUBCKT osh_qgroup D CLK RESET_B X6 GCLK GCLKB CCLK CCLKB LD Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I X6:I GCLK:O GCLKB:O CCLK:O CCLKB:O LD:O Q:O VDD:B VSS:B
XI1 CLK CLKN VDD VSS osh_inv
XN1 CLKN RESET_B OPEN VDD VSS osh_nand2
XN3 OPEN CCLK GCLKB VDD VSS osh_nand2
XI2 GCLKB GCLK VDD VSS osh_inv
XO1 OPEN GCLK CCLKB VDD VSS osh_nor2
XI6 CCLKB CCLK VDD VSS osh_inv
XR1 RESET_B RD VDD VSS osh_delay
XN2 D RESET_B RD DN VDD VSS osh_nand3
XI3 DN LD VDD VSS osh_inv
XI4 X6 QN VDD VSS osh_inv_small
XI5 QN Q VDD VSS osh_inv
.ENDS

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
