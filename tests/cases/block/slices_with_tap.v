// Block check case: a netlist that keeps the taps, which have no Liberty
module top (in, en, enable, out);
 input in;
 input en;
 input enable;
 output out;

 wire clk;
 wire link;

 sg13g2_inv_4 u_slice_drive (.A(enable), .Y(clk));
 avd_tapdh_1 avdyn_tap_0 ();
 avd_dcoseg8 u_slice_0 (.IN(in), .EN(en), .CLK(clk), .OUT(link));
 avd_dcoseg8 u_slice_1 (.IN(link), .EN(en), .CLK(clk), .OUT(out));
 avd_tapdh_1 avdyn_tap_1 ();
endmodule
