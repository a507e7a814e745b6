// Block check case: a CLK net driven by inferred logic, which has no instance name

module top (
    input  wire a,
    input  wire b,
    input  wire enable,
    input  wire hold,
    output wire y,
    output wire parity
);

    wire seg = enable | hold;
    wire seg_n;
    wire first;

    sg13g2_inv_1 u_drive_n (.A(seg), .Y(seg_n));

    avd_nor2a_1 u_first (.A(a), .B(b), .CLK(seg), .Y(first));
    avd_nand2b_1 u_second (.A(first), .B(first), .CLK(seg_n), .Y(y));

    assign parity = a ^ b;

endmodule
