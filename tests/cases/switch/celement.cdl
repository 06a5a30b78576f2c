* lone c-element, storage node Y
.SUBCKT celement A B Y VDD VSS
MP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n
MN0 net2 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MN1 Y B net2 VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
