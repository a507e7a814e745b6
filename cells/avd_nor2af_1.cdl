* avd_nor2af_1: Type-A footed DML NOR2
.SUBCKT avd_nor2af_1 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MN0 Y A foot VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B foot VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 foot CLK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP2 Y CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
.ENDS
