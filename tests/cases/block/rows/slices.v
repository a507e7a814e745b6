// Three slices in a chain, for the double-height row cases

module top (
    input  wire in,
    input  wire en,
    input  wire clk_n,
    output wire out
);

    wire clk;
    wire [1:0] link;

    sg13g2_inv_4 u_drive (.A(clk_n), .Y(clk));
    avd_dcoseg8 u_slice_0 (.IN(in), .EN(en), .CLK(clk), .OUT(link[0]));
    avd_dcoseg8 u_slice_1 (.IN(link[0]), .EN(en), .CLK(clk), .OUT(link[1]));
    avd_dcoseg8 u_slice_2 (.IN(link[1]), .EN(en), .CLK(clk), .OUT(out));

endmodule
