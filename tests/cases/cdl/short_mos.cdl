* a mos line without its bulk
.SUBCKT broken A Y VDD VSS
MN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
