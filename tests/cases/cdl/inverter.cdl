* inverter with a continuation line
.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u
+ l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

.SUBCKT buffer A Y VDD VSS
X0 A mid VDD VSS inverter
X1 mid Y VDD VSS / inverter
.ENDS
