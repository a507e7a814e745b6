// Block check case: a CLK pin tied low
module top (a, b, enable, y, parity);
 input a;
 input b;
 input enable;
 output y;
 output parity;

 wire seg;
 wire seg_n;
 wire first;
 wire net1;

 sg13g2_buf_4 u_drive (.A(enable), .X(seg));
 sg13g2_inv_1 u_drive_n (.A(seg), .Y(seg_n));
 avd_nor2a_1 u_first (.A(a), .B(b), .CLK(1'b0), .Y(first));
 avd_nand2b_1 u_second (.A(first), .B(first), .CLK(seg_n), .Y(net1));
 sg13g2_buf_1 output1 (.A(net1), .X(y));
 sg13g2_xor2_1 _1_ (.A(a), .B(b), .X(parity));
endmodule
