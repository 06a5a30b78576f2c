* osh_qgroup and osh_qcore of the first schematic: one local clock pair, and LD gated by RESET_B alone,
* which a release in hold lets through (finding R18). kept for the reset bench of the close and open study.

.SUBCKT osh_qgroup D CLK RESET_B X6 LCLK LCLKB LD Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I X6:I LCLK:O LCLKB:O LD:O Q:O VDD:B VSS:B
XI1 CLK CLKN VDD VSS osh_inv
XN1 CLKN RESET_B LCLK VDD VSS osh_nand2
XI2 LCLK LCLKB VDD VSS osh_inv
XN2 D RESET_B DN VDD VSS osh_nand2
XI3 DN LD VDD VSS osh_inv
XI4 X6 QN VDD VSS osh_inv_small
XI5 QN Q VDD VSS osh_inv
.ENDS

.SUBCKT osh_qcore D1 D2 D3 CLK1 CLK2 CLK3 RESET_B1 RESET_B2 RESET_B3 Q1 Q2 Q3 VDD VSS
*.PININFO D1:I D2:I D3:I CLK1:I CLK2:I CLK3:I RESET_B1:I RESET_B2:I RESET_B3:I
*.PININFO Q1:O Q2:O Q3:O VDD:B VSS:B
XB1 D1 CLK1 RESET_B1 X6_1 LCLK1 LCLKB1 LD1 Q1 VDD VSS osh_qgroup
XB2 D2 CLK2 RESET_B2 X6_3 LCLK2 LCLKB2 LD2 Q2 VDD VSS osh_qgroup
XB3 D3 CLK3 RESET_B3 X6_5 LCLK3 LCLKB3 LD3 Q3 VDD VSS osh_qgroup
XG1 LD1 X6_1 LCLK1 LCLKB1 VDD VSS osh_tg
XG2 LD1 X6_2 LCLK1 LCLKB1 VDD VSS osh_tg
XG3 LD2 X6_3 LCLK2 LCLKB2 VDD VSS osh_tg
XG4 LD2 X6_4 LCLK2 LCLKB2 VDD VSS osh_tg
XG5 LD3 X6_5 LCLK3 LCLKB3 VDD VSS osh_tg
XG6 LD3 X6_6 LCLK3 LCLKB3 VDD VSS osh_tg
XT1 N3 N4 N5 N1 N2 LCLK1 LCLKB1 X6_1 N6 VDD VSS osh_tlce
XT2 N4 N5 N6 N2 N3 LCLK1 LCLKB1 X6_2 N1 VDD VSS osh_tlce
XT3 N5 N6 N1 N3 N4 LCLK2 LCLKB2 X6_3 N2 VDD VSS osh_tlce
XT4 N6 N1 N2 N4 N5 LCLK2 LCLKB2 X6_4 N3 VDD VSS osh_tlce
XT5 N1 N2 N3 N5 N6 LCLK3 LCLKB3 X6_5 N4 VDD VSS osh_tlce
XT6 N2 N3 N4 N6 N1 LCLK3 LCLKB3 X6_6 N5 VDD VSS osh_tlce
.ENDS
