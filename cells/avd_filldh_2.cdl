* avd_filldh_2: double-height fill, rails and wells only
.SUBCKT avd_filldh_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
