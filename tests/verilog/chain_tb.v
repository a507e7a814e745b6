// Zero-delay chain of the Verilog models

`timescale 1ns/1ps

module chain_tb;
    localparam STAGES = 16;

    reg clk = 1'b1;
    reg din = 1'b1;
    reg hold_at_precharge = 1'b1;
    wire clk_n = ~clk;
    wire [STAGES:0] node;
    integer errors = 0;
    integer cycle;
    integer stage;

    // Hold the first input at the pre-charge level of a Type-B stage unless told otherwise
    assign node[0] = (clk || !hold_at_precharge) ? din : 1'b1;

    // Alternate Type-B NAND and Type-A NOR, with B at its non-controlling level
    genvar k;
    generate
        for (k = 0; k < STAGES; k = k + 1) begin : gen_stage
            if (k % 2 == 0) begin : gen_b
                avd_nand2b_1 u_gate (.Y(node[k+1]), .A(node[k]), .B(1'b1), .CLK(clk_n));
            end else begin : gen_a
                avd_nor2a_1 u_gate (.Y(node[k+1]), .A(node[k]), .B(1'b0), .CLK(clk));
            end
        end
    endgenerate

    // Compare every stage with its expected level
    task expect_chain(input [8*24-1:0] phase, input evaluated);
        reg expected;
        begin
            for (stage = 1; stage <= STAGES; stage = stage + 1) begin
                // Every stage inverts, and Type-B stages idle low, Type-A stages high
                if (evaluated)
                    expected = (stage % 2 == 1) ? ~din : din;
                else
                    expected = (stage % 2 == 1) ? 1'b0 : 1'b1;
                if (node[stage] !== expected) begin
                    $display("chain_tb: cycle %0d %0s: stage %0d Y is %b, expected %b", cycle, phase, stage,
                             node[stage], expected);
                    errors = errors + 1;
                end
            end
        end
    endtask

    initial begin
        // Run pre-charge and evaluation with both input levels
        for (cycle = 0; cycle < 4; cycle = cycle + 1) begin
            clk = 1'b0;
            #5 expect_chain("after pre-charge", 1'b0);
            din = cycle[0];
            clk = 1'b1;
            #5 expect_chain("after evaluation", 1'b1);
        end

        // Show the fight: the first input keeps its evaluated low level through pre-charge
        hold_at_precharge = 1'b0;
        din = 1'b0;
        #5 clk = 1'b0;
        #5;
        if (node[1] !== 1'bx || node[STAGES] !== 1'bx) begin
            $display("chain_tb: an input held low through pre-charge gives stage 1 %b and stage %0d %b, expected x",
                     node[1], STAGES, node[STAGES]);
            errors = errors + 1;
        end
        clk = 1'b1;
        #5 expect_chain("after the fight", 1'b1);

        if (errors == 0) $display("chain_tb: PASS");
        else $display("chain_tb: FAIL with %0d errors", errors);
        $finish;
    end
endmodule
