* avd_dcoseg8: DCO slice, eight DML stages of one clock segment
.SUBCKT avd_dcoseg8 OUT IN EN CLK VDD VSS
*.PININFO IN:I EN:I CLK:I OUT:O VDD:B VSS:B
* clock inverter for the Type-B stages, its pMOS in two fingers of 1.20 um
MP0 clkb CLK VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP22 clkb CLK VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN0 clkb CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 1, headed Type-B NAND2
MP1 y1 IN head VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 y1 EN head VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 head clkb VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN1 s1 EN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN2 y1 IN s1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN3 y1 clkb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 2, Type-A NOR2 with B at VSS
MP4 s2 y1 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP5 y2 VSS s2 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP6 y2 CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN4 y2 y1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 y2 VSS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 3, Type-B NAND2 with B at VDD
MP7 y3 y2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 y3 VDD VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 s3 y2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN7 y3 VDD s3 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN8 y3 clkb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 4, Type-A NOR2 with B at VSS
MP9 s4 y3 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP10 y4 VSS s4 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP11 y4 CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN9 y4 y3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 y4 VSS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 5, Type-B NAND2 with B at VDD
MP12 y5 y4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP13 y5 VDD VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN11 s5 y4 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN12 y5 VDD s5 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN13 y5 clkb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 6, Type-A NOR2 with B at VSS
MP14 s6 y5 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP15 y6 VSS s6 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP16 y6 CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN14 y6 y5 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN15 y6 VSS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 7, Type-B NAND2 with B at VDD
MP17 y7 y6 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP18 y7 VDD VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN16 s7 y6 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN17 y7 VDD s7 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN18 y7 clkb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* stage 8, Type-A NOR2 with B at VSS
MP19 s8 y7 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP20 OUT VSS s8 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP21 OUT CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN19 OUT y7 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN20 OUT VSS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
