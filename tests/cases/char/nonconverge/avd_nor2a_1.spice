* avd_nor2a_1 stand-in: from 0.1 ns its output current oscillates faster than any time step, so no transient converges
.subckt avd_nor2a_1 Y A B CLK VDD VSS
r1 Y VSS 1k
b1 Y VSS i = time > 1e-10 ? 1e3*(v(Y)-0.6)*(v(Y)-0.6)*sin(1e15*time) : 0
.ends avd_nor2a_1
