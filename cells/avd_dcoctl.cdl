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
MP2 n2 OUT0 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP3 n2 OUT1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP4 n2 OUT2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 n2 OUT0 a1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 a1 OUT1 a2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 a2 OUT2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* enabled and replica timed out
MP5 n1 EN_L VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP6 n1 rep VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* pull-down stack as two parallel stacks of half width, so that n1 lies inside the upper ndiff strip
MN4A n1 rep b1a VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN5A b1a EN_L VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN4B n1 rep b1b VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN5B b1b EN_L VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
* ready
MP7 c1 o3b VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP8 c2 n2 c1 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP9 ready n1 c2 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN6 ready n1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 ready n2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 ready o3b VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* PC latch: pcb = !(ready | PC), PC = !(o3b | pcb)
* pcb pull-up as two parallel stacks of half width, so that pcb lies inside the pdiff strip
MP10A d1a PC VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP11A pcb ready d1a VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP10B d1b PC VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP11B pcb ready d1b VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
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
* every series stack as two parallel stacks of half width, each with a middle node of its own
* stage 1
MP22 x1 EN_L VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP23 x1 pcr VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN16A x1 pcr f1a VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN17A f1a EN_L VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN16B x1 pcr f1b VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN17B f1b EN_L VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* stage 2
MP24A g2a pcd VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP25A x2 x1 g2a VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP24B g2b pcd VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP25B x2 x1 g2b VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MN18 x2 x1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN19 x2 pcd VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* stage 3
MP26 x3 x2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP27 x3 pcr VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN20A x3 pcr f3a VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN21A f3a x2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN20B x3 pcr f3b VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN21B f3b x2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* stage 4
MP28A g4a pcd VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP29A x4 x3 g4a VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP28B g4b pcd VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP29B x4 x3 g4b VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MN22 x4 x3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN23 x4 pcd VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* stage 5
MP30 x5 x4 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP31 x5 pcr VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN24A x5 pcr f5a VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN25A f5a x4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN24B x5 pcr f5b VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN25B f5b x4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* stage 6
MP32A g6a pcd VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP33A rep x5 g6a VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP32B g6b pcd VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP33B rep x5 g6b VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MN26 rep x5 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN27 rep pcd VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
.ENDS
