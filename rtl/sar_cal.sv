// ============================================================================
// sar_cal.sv    Six-bit SAR search for the IF offset trim
// ============================================================================

`timescale 1ps / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       override_en,
    input  logic [5:0] override,
    output logic       cmp_clk,
    output logic [5:0] trim,
    output logic       half,
    output logic       done
);

    logic       rst;
    logic [5:0] code;
    logic [5:0] trial;
    logic       run;
    logic       half_q;
    logic       done_q;

    // Reset
    // The flops reset from an inverted net rather than from the rst_n port.
    // A testbench that drives rst_n low before any process waits on it gives
    // the flops an edge at time 0 only through this net's first evaluation.
    assign rst = ~rst_n;

    // Search state, falling edge
    // Decisions are taken on the falling edge so that the comparator has the
    // whole clk-high phase to resolve. The first falling edge after reset only
    // arms run, so the first decision is on the rising edge after it.
    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            code   <= 6'b100000;
            trial  <= 6'b100000;
            run    <= 1'b0;
            half_q <= 1'b1;
            done_q <= 1'b0;
        end else if (run) begin
            code  <= (code & ~trial) | (cmp ? trial : 6'b0) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                run    <= 1'b0;
                half_q <= 1'b0;
                done_q <= 1'b1;
            end
        end else if (!done_q) begin
            run <= 1'b1;
        end
    end

    // Outputs
    // The outputs also take their reset values from the rst_n level, so they
    // are known during reset even if the flops have not yet seen an edge.
    // run only moves while clk is low, so cmp_clk cannot glitch.
    assign cmp_clk = clk & run & rst_n;
    assign half    = half_q | rst;
    assign done    = done_q & rst_n;
    assign trim    = override_en ? override : (rst ? 6'b100000 : code);

endmodule
