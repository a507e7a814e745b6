* avd_tapdh_1: double-height tap, substrate and NWell ties under the rails
.SUBCKT avd_tapdh_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
