// Block check case: the routed slices as in the RTL, with an output buffer
module top (in, en, enable, out);
 input in;
 input en;
 input enable;
 output out;

 wire clk;
 wire link;
 wire net1;

 sg13g2_inv_4 u_slice_drive (.A(enable), .Y(clk));
 avd_dcoseg8 u_slice_0 (.IN(in), .EN(en), .CLK(clk), .OUT(link));
 avd_dcoseg8 u_slice_1 (.IN(link), .EN(en), .CLK(clk), .OUT(net1));
 sg13g2_buf_1 output1 (.A(net1), .X(out));
endmodule
