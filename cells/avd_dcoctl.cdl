* avd_dcoctl: DCO pre-charge control, PC latch, ready, chain input R and static replica
.SUBCKT avd_dcoctl PC R EN_L OUT0 OUT1 OUT2 OUT3 VDD VSS
*.PININFO EN_L:I OUT0:I OUT1:I OUT2:I OUT3:I PC:O R:O VDD:B VSS:B
* OUT3 read by one inverter for both the reset and the ready term
MP0 o3b OUT3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP1 o3b OUT3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
* OUT3 pull-down in two fingers, so that o3b lies inside the ndiff strip
MN0A o3b OUT3 VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN0B o3b OUT3 VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
* segment outputs 0 to 2 idle
* OUT0 pull-up in two fingers, so that n2 lies inside the pdiff strip
MP2A n2 OUT0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2B n2 OUT0 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MP3 n2 OUT1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP4 n2 OUT2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 n2 OUT0 a1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 a1 OUT1 a2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 a2 OUT2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* enabled and replica timed out
MP5 n1 EN_L VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP6 n1 rep VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* pull-down stack in two fingers that share b1, so that n1 lies inside the ndiff strip
MN4A n1 rep b1 VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN4B n1 rep b1 VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN5A b1 EN_L VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN5B b1 EN_L VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
* ready
MP7 c1 o3b VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP8 c2 n2 c1 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP9 ready n1 c2 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN6 ready n1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 ready n2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 ready o3b VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* PC latch: pcb = !(ready | PC), PC = !(o3b | pcb)
MP10 d1 PC VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP11 pcb ready d1 VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MN9 pcb ready VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 pcb PC VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 e1 o3b VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP13 PC pcb e1 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP14 PC pcb e2 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP15 e2 o3b VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP16 e3 o3b VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP17 PC pcb e3 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP18 PC pcb e4 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP19 e4 o3b VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN11 PC o3b VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN12 PC o3b VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN30 PC o3b VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN13 PC pcb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* chain input
* chain input in two fingers on each side of R
MP20A R PC VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP20B R PC VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN14A R PC VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN14B R PC VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
* replica: six stages, NAND stages take !PC (pcr) and NOR stages its complement (pcd), cleared while PC is high or EN_L low
* replica inverters in two fingers each, on each side of their outputs
MP21A pcr PC VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP21B pcr PC VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN15A pcr PC VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN15B pcr PC VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP40A pcd pcr VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP40B pcd pcr VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN40A pcd pcr VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN40B pcd pcr VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP22 x1 EN_L VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP23 x1 pcr VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN16 x1 pcr f1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN17 f1 EN_L VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP24 g2 pcd VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP25 x2 x1 g2 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN18 x2 x1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN19 x2 pcd VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP26 x3 x2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP27 x3 pcr VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* stage 3 pull-down stack in two fingers that share f3, a wide and a narrow one in each
MN20A x3 pcr f3 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN20B x3 pcr f3 VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MN21A f3 x2 VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MN21B f3 x2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* stage 4 pull-up stack in two fingers that share g4, a wide and a narrow one in each, so that every node
* of the stack is tall enough for a via
MP28A g4 pcd VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP28B g4 pcd VDD VDD sg13_lv_pmos m=1 w=590.00n l=130.00n ng=1
MP29A x4 x3 g4 VDD sg13_lv_pmos m=1 w=590.00n l=130.00n ng=1
MP29B x4 x3 g4 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN22 x4 x3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN23 x4 pcd VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP30 x5 x4 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP31 x5 pcr VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN24 x5 pcr f5 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN25 f5 x4 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP32 g6 pcd VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP33 rep x5 g6 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN26 rep x5 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN27 rep pcd VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
.ENDS
