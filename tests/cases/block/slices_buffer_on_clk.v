// Block check case: the flow put a buffer on the slices' CLK net
module top (in, en, enable, out);
 input in;
 input en;
 input enable;
 output out;

 wire clk;
 wire link;
 wire net2;

 sg13g2_inv_4 u_slice_drive (.A(enable), .Y(clk));
 sg13g2_buf_1 place3 (.A(clk), .X(net2));
 avd_dcoseg8 u_slice_0 (.IN(in), .EN(en), .CLK(clk), .OUT(link));
 avd_dcoseg8 u_slice_1 (.IN(link), .EN(en), .CLK(net2), .OUT(out));
endmodule
