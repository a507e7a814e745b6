* avd_bench_case schematic, written in the form that extraction gives so that avdyn char can read it
.subckt avd_bench_case A B Y Z VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 Z B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 Z B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
