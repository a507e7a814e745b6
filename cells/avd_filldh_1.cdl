* avd_filldh_1: double-height fill, rails and wells only
.SUBCKT avd_filldh_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
