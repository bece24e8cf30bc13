// ============================================================================
// sar_tb.sv    Self-checking SAR testbench around the model
// ============================================================================

`timescale 1ps / 1ps

module sar_tb;

    // ------------------------------------------------------------------------
    // Timing and plan
    // ------------------------------------------------------------------------
    localparam int  HALF_PERIOD_PS = 2000;
    localparam int  PERIOD_PS      = 2 * HALF_PERIOD_PS;
    localparam int  DECISION_PS    = 1800;
    localparam int  STROBE_END_PS  = 1500;
    localparam int  DECISIONS      = 6;
    localparam int  WAIT_EDGES     = 24;
    localparam int  MIDSCALE       = 32;

    localparam int  SWEEP_CASES    = 64;
    localparam int  RANDOM_CASES   = 240;
    localparam int  HOLD_CASES     = 4;
    localparam int  FORCED_CASES   = 4;
    localparam int  ABORT_CASES    = 5;
    localparam int  PLANNED        = 1 + SWEEP_CASES + RANDOM_CASES + HOLD_CASES
                                     + FORCED_CASES + 2 * ABORT_CASES;
    localparam int  MIN_CLAMPED    = 10;

    localparam real TIE_MARGIN     = 0.01;
    localparam real READBACK_MV    = 1.0e-9;

    // ------------------------------------------------------------------------
    // Stimulus and model
    // ------------------------------------------------------------------------
    real        lsb_mv;
    real        offset_pre_mv;
    real        comparator_offset_mv;
    real        if_offset_mv;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       override_en;
    logic [5:0] override;
    wire  [5:0] trim;
    wire        done;

    always #(HALF_PERIOD_PS) clk = ~clk;

    akamix_model #(.DECISION_PS(DECISION_PS), .STROBE_END_PS(STROBE_END_PS)) dut (
        .front_ms             (20.0),
        .front_pole_ghz       (30.0),
        .switching            (0.6),
        .transimpedance_ohm   (500.0),
        .if_pole_ghz          (3.0),
        .lsb_mv               (lsb_mv),
        .offset_pre_mv        (offset_pre_mv),
        .comparator_offset_mv (comparator_offset_mv),
        .clk                  (clk),
        .rst_n                (rst_n),
        .override_en          (override_en),
        .override             (override),
        .trim                 (trim),
        .done                 (done),
        .if_offset_mv         (if_offset_mv)
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    int    seed = 1873;
    int    failures;
    int    cases;
    string case_name = "power-up";

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * (real'($unsigned($random(seed))) / 4294967296.0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real offset_mv(input int code, input logic half_on);
        return offset_pre_mv - lsb_mv * (real'(code) - 31.5) + (half_on ? 0.5 * lsb_mv : 0.0);
    endfunction

    // Code of least residual offset, by trying every code
    function automatic int best_code();
        real least;
        best_code = 0;
        least     = 1.0e30;
        for (int code = 0; code < 64; code++)
            if (magnitude(offset_mv(code, 1'b0) + comparator_offset_mv) < least) begin
                least     = magnitude(offset_mv(code, 1'b0) + comparator_offset_mv);
                best_code = code;
            end
    endfunction

    // Where the residual crosses zero, in codes
    function automatic real null_code();
        return (offset_pre_mv + comparator_offset_mv) / lsb_mv + 31.5;
    endfunction

    // A null point half-way between two codes has two best codes, so such
    // draws are taken again.
    function automatic logic near_tie();
        real position;
        position = null_code();
        if (position < 0.0 || position > 63.0)
            return 1'b0;
        return magnitude(position - $floor(position) - 0.5) < TIE_MARGIN;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("mismatch: %s: %s (offset %.4f mV, comparator %.4f mV, step %.4f mV)",
                 case_name, what, offset_pre_mv, comparator_offset_mv, lsb_mv);
    endtask

    // ------------------------------------------------------------------------
    // Comparator clock monitor
    // ------------------------------------------------------------------------
    // The bench takes its own decision from the trim and half it sees at
    // every comparator clock, and reads back the offset the model applies.
    int         clocks;
    time        clock_at [1:DECISIONS];
    logic [5:0] decided;
    time        done_at;
    int         clocks_at_done;
    time        half_fell_at;

    always @(posedge dut.cmp_clk) begin
        real expected_mv;
        clocks++;
        if (rst_n !== 1'b1)
            fail("comparator clock while RST_N is low");
        if (done !== 1'b0)
            fail("comparator clock after DONE");
        if (clocks <= DECISIONS) begin
            clock_at[clocks] = $time;
            if (clocks > 1 && clock_at[clocks] - clock_at[clocks - 1] != PERIOD_PS)
                fail($sformatf("comparator clock %0d came %0d ps after the one before", clocks,
                               clock_at[clocks] - clock_at[clocks - 1]));
            expected_mv = offset_mv(int'(trim), dut.half);
            if ($isunknown(trim) || $isunknown(dut.half))
                fail($sformatf("comparator clock %0d with trim %b, half %b", clocks, trim, dut.half));
            else if (magnitude(if_offset_mv - expected_mv) > READBACK_MV)
                fail($sformatf("stimulus: model offset %.6f mV at clock %0d, meant %.6f mV",
                               if_offset_mv, clocks, expected_mv));
            decided[DECISIONS - clocks] = (expected_mv + comparator_offset_mv > 0.0);
        end
    end

    always @(posedge done) begin
        done_at        = $time;
        clocks_at_done = clocks;
    end

    always @(negedge dut.half)
        half_fell_at = $time;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // The override keeps its hold on trim during reset
    task automatic check_in_reset(input string when);
        logic [5:0] meant;
        meant = override_en ? override : 6'(MIDSCALE);
        if (trim !== meant || dut.half !== 1'b1 || done !== 1'b0 || dut.cmp_clk !== 1'b0)
            fail($sformatf("%s: trim %b, half %b, done %b, cmp_clk %b, meant %b, 1, 0, 0",
                           when, trim, dut.half, done, dut.cmp_clk, meant));
    endtask

    // Reset is asserted half a cycle after a rising clk edge, held for two
    // cycles, then released phase_ps after a rising edge.
    task automatic start_search(input string label, input int phase_ps);
        case_name = label;
        cases++;
        if (rst_n !== 1'b0) begin
            @(posedge clk);
            #(HALF_PERIOD_PS / 2);
            rst_n = 1'b0;
        end
        #1 check_in_reset("on reset");
        repeat (2) begin
            @(negedge clk) #(HALF_PERIOD_PS / 4) check_in_reset("reset held, clk low");
            @(posedge clk) #(HALF_PERIOD_PS / 4) check_in_reset("reset held, clk high");
        end
        @(posedge clk);
        #(phase_ps);
        clocks       = 0;
        decided      = 'x;
        done_at      = 0;
        half_fell_at = 0;
        rst_n        = 1'b1;
    endtask

    // Samples a quarter period after every clk edge until DONE
    task automatic wait_done();
        int edges;
        edges = 0;
        while (done !== 1'b1 && edges < WAIT_EDGES) begin
            @(clk);
            #(HALF_PERIOD_PS / 4);
            edges++;
            // half drops at the falling edge after the sixth comparator clock,
            // half a period ahead of DONE
            if (done !== 1'b1 && dut.half !== 1'b1
                && (clocks < DECISIONS || $time < clock_at[DECISIONS] + HALF_PERIOD_PS))
                fail($sformatf("half %b during the search", dut.half));
        end
    endtask

    // DONE timing, half and the six decisions
    task automatic check_done();
        if (done !== 1'b1) begin
            fail($sformatf("DONE not high %0d clk edges after RST_N rose, %0d comparator clocks",
                           WAIT_EDGES, clocks));
            return;
        end
        if (clocks_at_done != DECISIONS)
            fail($sformatf("DONE rose after %0d comparator clocks", clocks_at_done));
        else if (done_at != clock_at[DECISIONS] + PERIOD_PS)
            fail($sformatf("DONE rose %0d ps after the sixth comparator clock, meant one period",
                           done_at - clock_at[DECISIONS]));
        if (half_fell_at != clock_at[DECISIONS] + HALF_PERIOD_PS)
            fail($sformatf("half fell %0d ps after the sixth comparator clock, meant half a period",
                           half_fell_at - clock_at[DECISIONS]));
        if (dut.half !== 1'b0)
            fail($sformatf("half %b after DONE", dut.half));
    endtask

    // The landed code is held, with no more comparator clocks
    task automatic check_held(input logic [5:0] landed);
        repeat (2) begin
            @(clk) #(HALF_PERIOD_PS / 4);
            if (trim !== landed || done !== 1'b1 || dut.half !== 1'b0 || clocks != DECISIONS)
                fail($sformatf("after DONE: trim %b, done %b, half %b, %0d comparator clocks",
                               trim, done, dut.half, clocks));
        end
    endtask

    task automatic finish_search(input int expected);
        wait_done();
        check_done();
        if (done !== 1'b1)
            return;
        if (trim !== 6'(expected))
            fail($sformatf("landed on %0d, best code %0d", trim, expected));
        if (trim !== decided)
            fail($sformatf("landed on %0d, comparator decisions %b", trim, decided));
        check_held(6'(expected));
    endtask

    // ------------------------------------------------------------------------
    // Stimulus draws
    // ------------------------------------------------------------------------
    // The model recomputes its offset only when trim or half move, not when
    // its real inputs do. Every draw is therefore made while RST_N is high and
    // the reset that follows moves trim or half.
    real lsb_steps [4] = '{0.9, 1.0, 1.1, 1.25};
    int  phases    [6] = '{500, 1000, 1500, 2500, 3000, 3500};
    int  below;
    int  above;

    // Offset whose best code is code, dithered inside its rounding interval
    task automatic draw_for_code(input int code, input real step_mv);
        lsb_mv               = step_mv;
        comparator_offset_mv = uniform(-3.0, 3.0);
        offset_pre_mv        = lsb_mv * (real'(code) + uniform(-0.45, 0.45) - 31.5)
                               - comparator_offset_mv;
    endtask

    task automatic draw_random();
        do begin
            lsb_mv               = uniform(0.9, 1.25);
            comparator_offset_mv = uniform(-4.0, 4.0);
            offset_pre_mv        = uniform(-50.0, 50.0);
        end while (near_tie());
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic sweep_codes();
        for (int code = 0; code < SWEEP_CASES; code++) begin
            draw_for_code(code, lsb_steps[code % 4]);
            if (best_code() != code)
                fail($sformatf("sweep draw for code %0d has best code %0d", code, best_code()));
            start_search($sformatf("code sweep %0d", code), phases[code % 6]);
            finish_search(code);
        end
    endtask

    task automatic random_offsets();
        int expected;
        for (int draw = 0; draw < RANDOM_CASES; draw++) begin
            draw_random();
            expected = best_code();
            if (null_code() < -0.5) below++;
            if (null_code() > 63.5) above++;
            start_search($sformatf("random offset %0d", draw), phases[draw % 6]);
            finish_search(expected);
        end
    endtask

    // Override after DONE, then the landed code comes back
    task automatic hold_override();
        int expected;
        int value;
        for (int round = 0; round < HOLD_CASES; round++) begin
            draw_random();
            expected = best_code();
            start_search($sformatf("override after DONE %0d", round), phases[round % 6]);
            finish_search(expected);
            override_en = 1'b1;
            for (int step = 0; step < 64; step++) begin
                value    = round % 2 ? 63 - step : step;
                override = 6'(value);
                #(PERIOD_PS / 16);
                if (trim !== 6'(value) || done !== 1'b1 || dut.half !== 1'b0)
                    fail($sformatf("override %0d after DONE: trim %0d, done %b, half %b",
                                   value, trim, done, dut.half));
            end
            override_en = 1'b0;
            #(PERIOD_PS / 16);
            if (trim !== 6'(expected))
                fail($sformatf("override released: trim %0d, landed %0d", trim, expected));
            check_held(6'(expected));
        end
    endtask

    // Override through a whole search. The comparator then sees the forced
    // codes, so the landed code is checked against the decisions it made.
    task automatic forced_override();
        int value;
        for (int round = 0; round < FORCED_CASES; round++) begin
            draw_random();
            override_en = 1'b1;
            override    = round % 2 ? 6'd63 : 6'd0;
            start_search($sformatf("override during search %0d", round), 1000);
            fork
                begin
                    // Steps fall between clk edges, 300 ps apart
                    #150;
                    for (int step = 0; step < 64; step++) begin
                        value    = round % 2 ? 63 - step : step;
                        override = 6'(value);
                        #10;
                        if (trim !== 6'(value) || done !== 1'b0 || dut.half !== 1'b1)
                            fail($sformatf("override %0d during the search: trim %0d, done %b, half %b",
                                           value, trim, done, dut.half));
                        #290;
                    end
                end
                wait_done();
            join
            check_done();
            if (done !== 1'b1)
                continue;
            if (trim !== override)
                fail($sformatf("override %0d at DONE: trim %0d", override, trim));
            override_en = 1'b0;
            #(PERIOD_PS / 16);
            if (trim !== decided)
                fail($sformatf("override released: trim %b, comparator decisions %b", trim, decided));
            check_held(decided);
        end
    endtask

    // RST_N falls after some decisions, then a new search must land
    task automatic abort_search();
        int expected;
        for (int round = 0; round < ABORT_CASES; round++) begin
            draw_random();
            start_search($sformatf("reset after %0d decisions", round + 1), phases[round % 6]);
            for (int edges = 0; clocks < round + 1 && edges < WAIT_EDGES; edges++)
                @(clk);
            if (clocks != round + 1)
                fail($sformatf("%0d comparator clocks, meant %0d before the reset", clocks, round + 1));

            // Reset with the decision pending or just taken
            #(round % 2 ? 1000 : HALF_PERIOD_PS + 500);
            draw_random();
            expected = best_code();
            if (done !== 1'b0)
                fail("DONE before the reset");
            rst_n = 1'b0;
            start_search($sformatf("search after reset at decision %0d", round + 1), phases[(round + 3) % 6]);
            finish_search(expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        // Power-up
        override_en          = 1'b0;
        override             = 6'd0;
        lsb_mv               = 1.1;
        comparator_offset_mv = 0.7;
        offset_pre_mv        = 9.2;
        #(HALF_PERIOD_PS / 2) rst_n = 1'b0;
        start_search("power-up", 1000);
        finish_search(best_code());

        sweep_codes();
        random_offsets();
        hold_override();
        forced_override();
        abort_search();

        if (below < MIN_CLAMPED || above < MIN_CLAMPED)
            fail($sformatf("only %0d draws below and %0d above the trim range", below, above));
        if (cases != PLANNED)
            fail($sformatf("ran %0d cases of %0d", cases, PLANNED));
        $display("ran %0d of %0d cases, %0d below and %0d above the trim range", cases, PLANNED,
                 below, above);
        $display("failures = %0d", failures);
        $finish;
    end

    // Time limit, from the plan
    initial begin
        #(PLANNED * 64 * PERIOD_PS);
        $display("testbench stopped at its time limit after %0d cases", cases);
        $fatal(1);
    end

endmodule
