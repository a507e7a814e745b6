// Antenna case: two Avdyn cells in series
module top (a, b, y);
 input a;
 input b;
 output y;

 wire mid;

 avd_case_inv u_first (.A(a), .Y(mid));
 avd_case_nand2 u_second (.A(mid), .B(b), .Y(y));
endmodule
