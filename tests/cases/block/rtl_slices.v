// Block check case: two DCO slices in a chain, clocked from a named kit driver

module top (
    input  wire in,
    input  wire en,
    input  wire enable,
    output wire out
);

    wire clk;
    wire link;

    sg13g2_inv_4 u_slice_drive (.A(enable), .Y(clk));

    avd_dcoseg8 u_slice_0 (.IN(in), .EN(en), .CLK(clk), .OUT(link));
    avd_dcoseg8 u_slice_1 (.IN(link), .EN(en), .CLK(clk), .OUT(out));

endmodule
