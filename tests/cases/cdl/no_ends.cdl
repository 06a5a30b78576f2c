* a subcircuit that is never closed
.SUBCKT open A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
