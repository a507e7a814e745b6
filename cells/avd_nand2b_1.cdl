* avd_nand2b_1: Type-B unheaded DML NAND2
.SUBCKT avd_nand2b_1 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN1 Y B net1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN2 Y CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
