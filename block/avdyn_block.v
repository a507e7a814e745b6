// Avdyn R1 block

module avdyn_block #(
    parameter LANES = 4,
    parameter STAGES = 8,
    parameter SLICES = 2
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire             dynamic,
    input  wire [LANES-1:0] din,
    output reg  [LANES-1:0] dout,
    output reg  [3:0]       count,
    input  wire             slice_in,
    input  wire             slice_en,
    output reg              slice_out
);

    // Counter whose lowest bit runs the segment in dynamic mode
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;

    // Segment clock: evaluate while high, held high in static mode
    wire seg_next = count[0] | ~dynamic;
    wire seg;
    wire seg_n;
    sg13g2_buf_4 u_seg_drive (.A(seg_next), .X(seg));
    sg13g2_inv_4 u_seg_n_drive (.A(seg), .Y(seg_n));

    // Launch and capture on the edge that ends an evaluation
    wire update = ~dynamic | count[0];
    reg [LANES-1:0] din_q;
    wire [LANES-1:0] chain_out;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            din_q <= {LANES{1'b0}};
            dout <= {LANES{1'b0}};
        end else if (update) begin
            din_q <= din;
            dout <= chain_out;
        end

    // Stages alternate Type-A and Type-B. The footed first stage takes the launch flip-flops as they are,
    // and the headed second stage takes a launch flip-flop as B, so neither holds its inputs through pre-charge.
    // Every other stage takes A from its own lane and B from the next lane, and the last two stages
    // are the double-drive cells.
    genvar lane, stage;
    generate
        for (stage = 0; stage < STAGES; stage = stage + 1) begin : gen_stage
            wire [LANES-1:0] y;
            wire [LANES-1:0] a;
            wire [LANES-1:0] b;

            if (stage == 0) begin : gen_first
                assign a = din_q;
            end else begin : gen_next
                assign a = gen_stage[stage-1].y;
            end
            if (stage == 1) begin : gen_static_b
                assign b = {din_q[0], din_q[LANES-1:1]};
            end else begin : gen_lane_b
                assign b = {a[0], a[LANES-1:1]};
            end

            for (lane = 0; lane < LANES; lane = lane + 1) begin : gen_lane
                if (stage == 0) begin : gen_af
                    avd_nor2af_1 u_gate (.A(a[lane]), .B(b[lane]), .CLK(seg), .Y(y[lane]));
                end else if (stage == 1) begin : gen_bh
                    avd_nand2bh_1 u_gate (.A(a[lane]), .B(b[lane]), .CLK(seg_n), .Y(y[lane]));
                end else if (stage == STAGES - 2) begin : gen_a2
                    avd_nor2a_2 u_gate (.A(a[lane]), .B(b[lane]), .CLK(seg), .Y(y[lane]));
                end else if (stage == STAGES - 1) begin : gen_b2
                    avd_nand2b_2 u_gate (.A(a[lane]), .B(b[lane]), .CLK(seg_n), .Y(y[lane]));
                end else if (stage % 2 == 0) begin : gen_a
                    avd_nor2a_1 u_gate (.A(a[lane]), .B(b[lane]), .CLK(seg), .Y(y[lane]));
                end else begin : gen_b
                    avd_nand2b_1 u_gate (.A(a[lane]), .B(b[lane]), .CLK(seg_n), .Y(y[lane]));
                end
            end
        end
    endgenerate

    assign chain_out = gen_stage[STAGES-1].y;

    // Slice clock in phase with the segment clock, from a driver of its own
    wire slice_clk;
    sg13g2_inv_4 u_slice_drive (.A(seg_n), .Y(slice_clk));

    // Launch and capture the slices like the lanes
    reg slice_in_q;
    reg slice_en_q;
    wire slice_chain_out;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slice_in_q <= 1'b0;
            slice_en_q <= 1'b0;
            slice_out <= 1'b0;
        end else if (update) begin
            slice_in_q <= slice_in;
            slice_en_q <= slice_en;
            slice_out <= slice_chain_out;
        end

    // Chain of DCO slices. The headed first stage of every slice takes IN and EN as they come, so the first
    // slice reads the launch flip-flops and the others the slice before.
    genvar slice;
    generate
        for (slice = 0; slice < SLICES; slice = slice + 1) begin : gen_slice
            wire in;
            wire out;

            if (slice == 0) begin : gen_first
                assign in = slice_in_q;
            end else begin : gen_next
                assign in = gen_slice[slice-1].out;
            end

            avd_dcoseg8 u_slice (.IN(in), .EN(slice_en_q), .CLK(slice_clk), .OUT(out));
        end
    endgenerate

    assign slice_chain_out = gen_slice[SLICES-1].out;

endmodule
