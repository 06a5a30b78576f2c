* hardened d flip-flop, rising edge, with asynchronous active-low reset as on sg13g2_dfrbp_1
* a master grouped latch, transparent while CLK = 0, and a slave, transparent while CLK = 1,
* linked on three wires from Qg of the master to Dg of the slave
.INCLUDE osh_qlat.cdl

* hardened flop core, the second stage of osh_sync2
* the master takes each group's clock through an inverter of that group, so a strike on it
* reaches one group only. the master then closes one gate delay after the slave opens, which
* adds that delay to the hold time, and the slave closes before the master opens.
.SUBCKT osh_qdffcore D1 D2 D3 CLK1 CLK2 CLK3 RESET_B1 RESET_B2 RESET_B3 Q1 Q2 Q3 VDD VSS
*.PININFO D1:I D2:I D3:I CLK1:I CLK2:I CLK3:I RESET_B1:I RESET_B2:I RESET_B3:I
*.PININFO Q1:O Q2:O Q3:O VDD:B VSS:B
XI1 CLK1 CLKN1 VDD VSS osh_inv
XI2 CLK2 CLKN2 VDD VSS osh_inv
XI3 CLK3 CLKN3 VDD VSS osh_inv
XMASTER D1 D2 D3 CLKN1 CLKN2 CLKN3 RESET_B1 RESET_B2 RESET_B3 L1 L2 L3 VDD VSS osh_qcore
XSLAVE L1 L2 L3 CLK1 CLK2 CLK3 RESET_B1 RESET_B2 RESET_B3 Q1 Q2 Q3 VDD VSS osh_qcore
.ENDS

.SUBCKT osh_qdff D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
XCORE D D D CLK CLK CLK RESET_B RESET_B RESET_B Q1 Q2 Q3 VDD VSS osh_qdffcore
XVOTE Q1 Q2 Q3 Q VDD VSS osh_qvote
.ENDS
