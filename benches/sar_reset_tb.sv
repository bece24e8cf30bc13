// ============================================================================
// sar_reset_tb.sv    SAR outputs known from reset, power-up unknown
// ============================================================================

`timescale 1ps / 1ps

module sar_reset_tb;

    // ------------------------------------------------------------------------
    // Timeline
    // ------------------------------------------------------------------------
    localparam int HALF_PERIOD_PS = 2000;
    localparam int DECISION_PS    = 1800;
    localparam int STROBE_END_PS  = 1500;
    localparam int INSTANCES      = 9;
    localparam int ASSERT_PS      = 10300;
    localparam int RELEASE_PS     = 50300;
    localparam int START_PS       = 60100;
    localparam int END_PS         = 120000;
    localparam int STEP_PS        = 250;
    localparam int OUTPUT_BITS    = 9;

    localparam int RUNNING = 0, STOPPED_LOW = 1, STOPPED_HIGH = 2;
    localparam int FROM_X  = 0, FROM_HIGH   = 1, FROM_LOW     = 2;

    // ------------------------------------------------------------------------
    // Instances
    // ------------------------------------------------------------------------
    // Flops start unknown only once, at power-up, so every clk mode and RST_N
    // start state has its own instance. The decision strobes stay x until the
    // instance's first comparator clock and override stays x throughout. override_en must be
    // driven, since trim follows it by design.
    logic [INSTANCES-1:0] clk;
    logic [INSTANCES-1:0] rst_n;
    logic [INSTANCES-1:0] ready;
    logic [INSTANCES-1:0] zero;
    logic [INSTANCES-1:0] decision;
    logic [5:0]           override = 6'bx;
    wire  [5:0]           trim [INSTANCES];
    wire  [INSTANCES-1:0] half;
    wire  [INSTANCES-1:0] done;
    wire  [INSTANCES-1:0] cmp_clk;
    int                   early_edges [INSTANCES];
    int                   late_edges  [INSTANCES];

    for (genvar i = 0; i < INSTANCES; i++) begin : power_up
        localparam int CLOCK = i % 3;
        localparam int START = i / 3;

        sar_cal dut (
            .clk         (clk[i]),
            .rst_n       (rst_n[i]),
            .ready       (ready[i]),
            .zero        (zero[i]),
            .override_en (1'b0),
            .override    (override),
            .cmp_clk     (cmp_clk[i]),
            .trim        (trim[i]),
            .half        (half[i]),
            .done        (done[i])
        );

        // Clock and reset
        // RST_N low from time 0 is set by a procedural assignment. The RTL's
        // reset is edge-triggered, and a declaration initializer gives it no
        // edge in Icarus, so its flops would stay unknown.
        initial begin
            clk[i]   = CLOCK == STOPPED_HIGH;
            ready[i] = 1'bx;
            zero[i]  = 1'bx;
            decision[i] = 1'b0;
            if (START == FROM_HIGH) rst_n[i] = 1'b1;
            if (START == FROM_LOW)  rst_n[i] = 1'b0;
            #(ASSERT_PS)  rst_n[i] = 1'b0;
            #(RELEASE_PS - ASSERT_PS) rst_n[i] = 1'b1;
        end

        initial begin
            if (CLOCK != RUNNING)
                #(START_PS);
            forever #(HALF_PERIOD_PS) clk[i] = ~clk[i];
        end

        // Comparator stand-in, alternating decisions
        always @(posedge cmp_clk[i]) begin
            decision[i] = ~decision[i];
            ready[i] <= #(DECISION_PS) 1'b1;
            if (!decision[i])
                zero[i] <= #(DECISION_PS) 1'b1;
        end

        always @(negedge cmp_clk[i]) begin
            ready[i] <= #(STROBE_END_PS) 1'b0;
            zero[i]  <= #(STROBE_END_PS) 1'b0;
        end

        // Clock edges after power-up, read back
        always @(clk[i])
            if ($time >= START_PS)
                late_edges[i]++;
            else if ($time > 0)
                early_edges[i]++;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    string clock_names [3] = '{"running", "stopped low", "stopped high"};
    string start_names [3] = '{"x", "high", "low at time 0"};
    int    unknown_outputs;
    int    bits_checked;
    int    samples;

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_bits++;
    endfunction

    task automatic check(input string phase);
        int found;
        for (int i = 0; i < INSTANCES; i++) begin
            found = unknown_bits({trim[i], half[i], done[i], cmp_clk[i]});
            bits_checked += OUTPUT_BITS;
            if (found > 0) begin
                unknown_outputs += found;
                $display("unknown: %s, clk %s, RST_N from %s, at %0t ps: trim %b, half %b, done %b, cmp_clk %b",
                         phase, clock_names[i % 3], start_names[i / 3], $time, trim[i], half[i],
                         done[i], cmp_clk[i]);
            end
        end
        samples++;
    endtask

    // Planned samples: right after assertion, then every STEP_PS to the end
    localparam int PLANNED        = 1 + (END_PS - ASSERT_PS - 1) / STEP_PS;
    localparam int MIN_LATE_EDGES = (END_PS - START_PS) / HALF_PERIOD_PS - 1;

    initial begin
        #(ASSERT_PS + 1);
        check("on reset");
        while ($time + STEP_PS <= END_PS) begin
            #(STEP_PS);
            if ($time < RELEASE_PS)
                check("reset held");
            else if ($time < START_PS)
                check("released, clock in its mode");
            else
                check("clock running");
        end

        if (samples != PLANNED || bits_checked != PLANNED * INSTANCES * OUTPUT_BITS) begin
            $display("reset test checked %0d samples, planned %0d", samples, PLANNED);
            $fatal(1);
        end
        for (int i = 0; i < INSTANCES; i++)
            if ((i % 3 == RUNNING) != (early_edges[i] > 0) || late_edges[i] < MIN_LATE_EDGES) begin
                $display("clk of instance %0d: %0d edges before %0d ps and %0d after", i,
                         early_edges[i], START_PS, late_edges[i]);
                $fatal(1);
            end
        $display("checked %0d output bits in %0d samples of %0d power-ups", bits_checked, samples,
                 INSTANCES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
