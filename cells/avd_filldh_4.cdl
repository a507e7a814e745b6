* avd_filldh_4: double-height fill, rails and wells only
.SUBCKT avd_filldh_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
