* resolver flop and majority gate, the first stage of osh_sync2
* the resolver is a plain master-slave flop, rising edge, without reset. its master pair is sized
* for the shortest resolution time constant at its load, so it resolves as a plain flop does. the
* stage takes its hardness from three resolvers on separate clock wires and a majority gate on
* each data wire of the hardened stage.
.INCLUDE osh_qlat.cdl

* the master pair is MP1, MN1 (forward) and MP3, MN3 (feedback) at three times the kit's
* single-device widths, and the feedback's clock devices MP2, MN2 at six times. the resolution
* report chose this loop as the one of least width whose tau lies within 5% of the least found at
* both corners. the wide clock devices keep the resistance in series with the feedback low in
* hold, and they load neither M nor MB.
* the input gate MN0, MP0 and the slave's input MN4, MP4 are narrow (nmos 0.42 um, pmos 0.56 um),
* because both load M. the slave keeps the kit's single-device widths, and the output inverter is twice
* as wide for three majority gate inputs and the wire between the resolvers.
.SUBCKT osh_resolver D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
XI1 CLK CLKN VDD VSS osh_inv
XI2 CLKN CLKP VDD VSS osh_inv
MN0 D CLKN M VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 D CLKP M VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP1 MB M VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=1
MN1 MB M VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n ng=1
MP2 net1 CLKN VDD VDD sg13_lv_pmos m=1 w=6.72u l=130.00n ng=1
MP3 M MB net1 VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=1
MN2 net2 CLKP VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n ng=1
MN3 M MB net2 VSS sg13_lv_nmos m=1 w=2.22u l=130.00n ng=1
MP4 net3 CLKN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP5 S M net3 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN4 net4 CLKP VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 S M net4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 net5 CLKP VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 S SB net5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 net6 CLKN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 S SB net6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 Q S VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN9 Q S VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
.ENDS

* majority gate, Y = 1 when two or more of A, B and C are 1
.SUBCKT osh_majority A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XM1 A B C YN VDD VSS osh_minority
XI1 YN Y VDD VSS osh_inv
.ENDS
