* two cross-coupled inverters, storage nodes Q and QB
.SUBCKT latch VDD VSS
MP0 Q QB VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MN0 Q QB VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MP1 QB Q VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MN1 QB Q VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
