* avd_nand2b_2: Type-B unheaded DML NAND2, double drive
.SUBCKT avd_nand2b_2 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 Y CLK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
.ENDS
