// Block check case: RTL that names no Avdyn cell

module top (
    input  wire a,
    input  wire b,
    output wire parity
);

    assign parity = a ^ b;

endmodule
