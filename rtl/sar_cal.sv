// ============================================================================
// sar_cal.sv    Six-bit SAR search for the IF offset trim
// ============================================================================

`timescale 1ps / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       zero,
    input  logic       override_en,
    input  logic [5:0] override,
    output logic       cmp_clk,
    output logic [5:0] trim,
    output logic       half,
    output logic       done
);

    logic       rst;
    logic [1:0] release_sync;
    logic       idle;
    logic       run;
    logic [5:0] trial;
    logic [5:0] deciding;
    logic       half_q;
    logic       done_q;
    logic [5:0] zero_at;
    logic [5:0] ready_at;

    // The terms of the code stay nets of their own, so that synthesis leaves
    // zero one gate and ready two gates from the trim pins.
    (* keep *) logic [5:0] live;
    (* keep *) logic [5:0] setting_n;
    (* keep *) logic [5:0] held_n;

    // Reset
    // RST_N clears the two synchronizer flops at once and the rest through
    // idle, and its release reaches the rest at the second falling edge. The
    // second flop releases the search itself, so run and idle both follow
    // that one flop and never disagree. An RST_N edge inside a flop's
    // recovery window moves the start by one period and nothing else. On
    // the edge that releases them the other flops keep their reset values
    // anyway, because run is still low ahead of it.
    //
    // The synchronizer flops reset from an inverted net rather than from the
    // rst_n port. A testbench that drives rst_n low before any process waits
    // on it gives the flops an edge at time 0 only through this net's first
    // evaluation.
    assign rst = ~rst_n;

    always_ff @(negedge clk or posedge rst) begin
        if (rst)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign idle = ~release_sync[1];
    assign run  = release_sync[1] & half_q;

    // Sequence, falling edge
    // The edge that releases the search leaves trial as it is, so the first
    // decision is on the rising edge after it. trial walks one bit a period
    // and half_q, and with it run, drops after the sixth comparator clock.
    always_ff @(negedge clk or posedge idle) begin
        if (idle) begin
            trial  <= 6'b100000;
            half_q <= 1'b1;
        end else if (run) begin
            trial <= trial >> 1;
            if (trial[0])
                half_q <= 1'b0;
        end
    end

    // Bit under decision, rising edge
    // deciding moves on the edge that fires the comparator and holds
    // through the decision.
    always_ff @(posedge clk or posedge idle) begin
        if (idle) begin
            deciding <= 6'b0;
            done_q   <= 1'b0;
        end else begin
            deciding <= run ? trial : 6'b0;
            if (deciding[0])
                done_q <= 1'b1;
        end
    end

    // Decisions
    // The comparator raises ready on every decision and zero with it when
    // the decision is a zero. Each clocks one flop per bit: ready marks the
    // bit under decision as decided, zero as cleared. Bit j is set for its
    // trial once bit j+1 is decided.
    //
    // These flops clear while the search is idle, like the rest. Their own
    // clocks do not run in reset, so a reset held from power-up reaches them
    // only through idle.
    always_ff @(posedge ready or posedge idle) begin
        if (idle)
            ready_at <= 6'b0;
        else
            ready_at <= ready_at | deciding;
    end

    always_ff @(posedge zero or posedge idle) begin
        if (idle)
            zero_at <= 6'b0;
        else
            zero_at <= zero_at | deciding;
    end

    // Outputs
    // The strobes also move the code directly, ahead of their flops, so that
    // the flops' clock-to-output delay does not eat into the DAC's settling
    // time. The strobes of the last decision can outlast the rising edge by
    // 0.3 ns, and the clock tree and clock-to-output delay of deciding keep
    // its move at the direct gates until after they fall, so the gates pass
    // no pulse. The timing constraints check that margin, and that each
    // flop holds its value before its strobe falls. The override enters
    // through the same last gate.
    // Reset leaves the code at 32 with every decision flop cleared, so the
    // outputs are known during reset even with the clock stopped.
    // run only moves while clk is low, so cmp_clk cannot glitch.
    always_comb begin
        live      = override_en ? 6'b0 : deciding;
        setting_n = ~(ready ? live >> 1 : 6'b0);
        held_n    = ~(override_en ? override : {1'b1, ready_at[5:1]} & ~zero_at);
        trim      = ~((held_n & setting_n) | (zero ? live : 6'b0));
    end

    assign cmp_clk = clk & run;
    assign half    = half_q;
    assign done    = done_q;

endmodule
