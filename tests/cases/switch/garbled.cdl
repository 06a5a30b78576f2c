* inverter whose pmos line has lost its bulk
.SUBCKT garbled A Y VDD VSS
MP0 Y A VDD sg13_lv_pmos w=1.12u l=130.00n
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
