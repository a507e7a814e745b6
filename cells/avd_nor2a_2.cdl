* avd_nor2a_2: Type-A unfooted DML NOR2, double drive
.SUBCKT avd_nor2a_2 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A net1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 net1 B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
.ENDS
