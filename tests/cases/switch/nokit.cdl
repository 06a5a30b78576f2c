* inverter on devices of no kit of this machine
.SUBCKT nokit A Y VDD VSS
MP0 Y A VDD VDD nokit_pmos w=1.12u l=130.00n
MN0 Y A VSS VSS nokit_nmos w=740.00n l=130.00n
.ENDS
