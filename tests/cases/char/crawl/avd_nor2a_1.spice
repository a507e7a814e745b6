* avd_nor2a_1 stand-in: from 0.1 ns a tank of Q 10^6 rings at 160 THz, so every transient crawls on steps of a fraction of a femtosecond with no time-step error
.subckt avd_nor2a_1 Y A B CLK VDD VSS
r1 Y VSS 1k
l1 Y VSS 1e-18
c1 Y VSS 1p
b1 VSS Y i = time > 1e-10 ? 1e3 : 0
.ends avd_nor2a_1
