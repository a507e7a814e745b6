// Block check case: a netlist cut short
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
