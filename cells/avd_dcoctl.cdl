* avd_dcoctl: DCO pre-charge control, PC latch, ready, chain input R and static replica
.SUBCKT avd_dcoctl PC R EN_L OUT0 OUT1 OUT2 OUT3 VDD VSS
*.PININFO EN_L:I OUT0:I OUT1:I OUT2:I OUT3:I PC:O R:O VDD:B VSS:B
* OUT3 read by one inverter for both the reset and the ready term
MP0 o3b OUT3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP1 o3b OUT3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN0 o3b OUT3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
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
MN4 n1 rep b1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 b1 EN_L VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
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
MP20 R PC VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN14 R PC VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* replica: six stages, NAND stages take !PC (pcr) and NOR stages its complement (pcd), cleared while PC is high or EN_L low
MP21 pcr PC VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN15 pcr PC VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP40 pcd pcr VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN40 pcd pcr VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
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
MN20 x3 pcr f3 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN21 f3 x2 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP28 g4 pcd VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP29 x4 x3 g4 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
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
