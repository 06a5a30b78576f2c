* dual interlocked storage cell, storage nodes A, B, C and D
* each node is pulled up by a pmos gated by the node before it and pulled down by an nmos gated by
* the node after it
.SUBCKT dice VDD VSS
MPA A D VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MNA A B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MPB B A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MNB B C VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MPC C B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MNC C D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MPD D C VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MND D A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
