// Antenna case: kit cells alone, no Avdyn instance
module top (a, b, y);
 input a;
 input b;
 output y;

 sg13g2_nand2_1 u_only (.A(a), .B(b), .Y(y));
endmodule
