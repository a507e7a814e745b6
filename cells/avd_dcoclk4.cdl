* avd_dcoclk4: DCO segment clocks
.SUBCKT avd_dcoclk4 CLK0 CLK1 CLK2 CLK3 PC D0 D1 D2 D3 VDD VSS
*.PININFO PC:I D0:I D1:I D2:I D3:I CLK0:O CLK1:O CLK2:O CLK3:O VDD:B VSS:B
* segment clock 0: CLK0 = PC | !D0, a NOR2 of PC and !D0 into a driver with the devices of sg13g2_inv_4
MP0 dn0 D0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN0 dn0 D0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* !D0 on the supply side, so that PC switches against a charged inner node
MP1 u0_0 dn0 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP2 y0 PC u0_0 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP3 u0_1 dn0 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP4 y0 PC u0_1 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN1 y0 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2 y0 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* !D0 pull-down in two fingers of 150 nm, one on each side of the PC pair
MN3 y0 dn0 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN4 y0 dn0 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP5 CLK0 y0 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP6 CLK0 y0 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP7 CLK0 y0 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP8 CLK0 y0 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN5 CLK0 y0 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN6 CLK0 y0 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN7 CLK0 y0 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN8 CLK0 y0 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
* segment clock 1: CLK1 = PC | !D1, a NOR2 of PC and !D1 into a driver with the devices of sg13g2_inv_4
MP9 dn1 D1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN9 dn1 D1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* !D1 on the supply side, so that PC switches against a charged inner node
MP10 u1_0 dn1 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP11 y1 PC u1_0 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP12 u1_1 dn1 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP13 y1 PC u1_1 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN10 y1 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN11 y1 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* !D1 pull-down in two fingers of 150 nm, one on each side of the PC pair
MN12 y1 dn1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN13 y1 dn1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP14 CLK1 y1 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP15 CLK1 y1 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP16 CLK1 y1 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP17 CLK1 y1 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN14 CLK1 y1 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN15 CLK1 y1 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN16 CLK1 y1 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN17 CLK1 y1 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
* segment clock 2: CLK2 = PC | !D2, a NOR2 of PC and !D2 into a driver with the devices of sg13g2_inv_4
MP18 dn2 D2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN18 dn2 D2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* !D2 on the supply side, so that PC switches against a charged inner node
MP19 u2_0 dn2 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP20 y2 PC u2_0 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP21 u2_1 dn2 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP22 y2 PC u2_1 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN19 y2 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN20 y2 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* !D2 pull-down in two fingers of 150 nm, one on each side of the PC pair
MN21 y2 dn2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN22 y2 dn2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP23 CLK2 y2 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP24 CLK2 y2 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP25 CLK2 y2 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP26 CLK2 y2 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN23 CLK2 y2 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN24 CLK2 y2 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN25 CLK2 y2 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN26 CLK2 y2 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
* segment clock 3: CLK3 = PC | !D3, a NOR2 of PC and !D3 into a driver with the devices of sg13g2_inv_4
MP27 dn3 D3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN27 dn3 D3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* !D3 on the supply side, so that PC switches against a charged inner node
MP28 u3_0 dn3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP29 y3 PC u3_0 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP30 u3_1 dn3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP31 y3 PC u3_1 VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN28 y3 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN29 y3 PC VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* !D3 pull-down in two fingers of 150 nm, one on each side of the PC pair
MN30 y3 dn3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN31 y3 dn3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP32 CLK3 y3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP33 CLK3 y3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP34 CLK3 y3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MP35 CLK3 y3 VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN32 CLK3 y3 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN33 CLK3 y3 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN34 CLK3 y3 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN35 CLK3 y3 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
.ENDS
