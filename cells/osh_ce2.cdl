* two-input c-element
* stacks use the kit's single-device widths (nmos 0.74 um, pmos 1.12 um) so that the cell keeps
* one finger per device on the 3.78 um row. the element only restores a held value, so the slower
* series stacks cost no cycle time. the sizing study may widen them.
.SUBCKT osh_ce2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
