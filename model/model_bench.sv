// ============================================================================
// model_bench.sv    Model run with fitted terms from the command line
// ============================================================================

`timescale 1ps / 1ps

module model_bench;

    localparam int CLK_PS = 4000;

    real        front_ms;
    real        front_pole_ghz;
    real        switching;
    real        transimpedance_ohm;
    real        if_pole_ghz;
    real        lsb_mv;
    real        offset_pre_mv;
    real        comparator_offset_mv;
    real        rf_hz;
    real        if_hz;
    real        if_offset_mv;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       override_en = 1'b0;
    logic [5:0] override = 6'd0;
    logic [5:0] trim;
    logic       done;

    int         codes [3];
    int         missing = 0;

    akamix_model model (
        .front_ms             (front_ms),
        .front_pole_ghz       (front_pole_ghz),
        .switching            (switching),
        .transimpedance_ohm   (transimpedance_ohm),
        .if_pole_ghz          (if_pole_ghz),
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

    always #(CLK_PS / 2) clk = ~clk;

    task automatic need_real(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("model_bench: +%s= not given", name);
            missing++;
        end
    endtask

    task automatic need_int(input string name, output int value);
        if (!$value$plusargs({name, "=%d"}, value)) begin
            $display("model_bench: +%s= not given", name);
            missing++;
        end
    endtask

    initial begin
        // Fitted terms
        need_real("front_ms", front_ms);
        need_real("front_pole_ghz", front_pole_ghz);
        need_real("switching", switching);
        need_real("transimpedance_ohm", transimpedance_ohm);
        need_real("if_pole_ghz", if_pole_ghz);
        need_real("lsb_mv", lsb_mv);
        need_real("offset_pre_mv", offset_pre_mv);
        need_real("comparator_offset_mv", comparator_offset_mv);
        need_real("rf_hz", rf_hz);
        need_real("if_hz", if_hz);
        need_int("code_a", codes[0]);
        need_int("code_b", codes[1]);
        need_int("code_c", codes[2]);
        if (missing != 0)
            $fatal(1, "model_bench: %0d arguments missing", missing);

        // Gain, and the curves for the datasheet
        $display("model_gain_db = %.4f", model.gain_db(rf_hz, if_hz));
        for (int step = 0; step <= 32; step++)
            $display("rf_sweep %.2f GHz %.4f dB", 2.0 + 0.25 * step,
                     model.gain_db((2.0 + 0.25 * step) * 1.0e9, if_hz));
        for (int step = 0; step <= 20; step++)
            $display("if_sweep %.0f MHz %.4f dB", 50.0 * step + (step == 0 ? 10.0 : 0.0),
                     model.gain_db(rf_hz, (50.0 * step + (step == 0 ? 10.0 : 0.0)) * 1.0e6));

        // Offset at forced codes, half-unit sink on while RST_N is low
        override_en = 1'b1;
        foreach (codes[index]) begin
            override = codes[index][5:0];
            #(CLK_PS);
            if (trim !== override)
                $fatal(1, "model_bench: trim %0d with code %0d forced", trim, codes[index]);
            $display("model_offset_%0d_mv = %.4f", codes[index], if_offset_mv);
        end
        override_en = 1'b0;

        // Calibration through the SAR
        @(posedge clk);
        #(CLK_PS / 4) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        if (done !== 1'b1)
            $fatal(1, "model_bench: the search did not finish");
        $display("model_landed_code = %0d", trim);
        $display("model_residual_mv = %.4f", if_offset_mv);
        $finish;
    end

endmodule
