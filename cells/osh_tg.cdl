* transmission gate, on while CLK = 1
* one device each at the kit's single-device widths. the pmos is 1.5 times the nmos, as in the
* kit's inverters, so that both levels pass at about the same resistance.
.SUBCKT osh_tg A Y CLK CLKB VDD VSS
*.PININFO A:I Y:O CLK:I CLKB:I VDD:B VSS:B
MN0 A CLK Y VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 A CLKB Y VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
