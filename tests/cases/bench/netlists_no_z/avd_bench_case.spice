* avd_bench_case schematic without its output port Z, which avdyn char must refuse
.subckt avd_bench_case A B Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
