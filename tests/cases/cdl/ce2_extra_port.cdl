* osh_ce2 with a port that the layout lacks
.SUBCKT osh_ce2 A B C Y VDD VSS
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
