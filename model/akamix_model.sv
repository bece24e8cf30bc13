// ============================================================================
// akamix_model.sv    Real-number model of gain and trimmed offset
// ============================================================================

`timescale 1ps / 1ps

module akamix_model #(
    parameter int DECISION_PS   = 1800,
    parameter int STROBE_END_PS = 1500
) (
    // Fitted terms
    input  real        front_ms,
    input  real        front_pole_ghz,
    input  real        switching,
    input  real        transimpedance_ohm,
    input  real        if_pole_ghz,
    input  real        lsb_mv,
    input  real        offset_pre_mv,
    input  real        comparator_offset_mv,

    // Calibration pins
    input  logic       clk,
    input  logic       rst_n,
    input  logic       override_en,
    input  logic [5:0] override,
    output logic [5:0] trim,
    output logic       done,

    output real        if_offset_mv
);

    logic ready;
    logic zero;
    logic cmp_clk;
    logic half;

    // ------------------------------------------------------------------------
    // Conversion gain
    // ------------------------------------------------------------------------
    // The gain is referred to half the RF source EMF, as the transistor
    // benches measure it. front_ms carries the termination, the access line
    // and the Gm pair as one transadmittance into the quad emitters.

    function automatic real pole(input real hertz, input real pole_ghz);
        return 1.0 / $sqrt(1.0 + (hertz / (pole_ghz * 1.0e9)) ** 2);
    endfunction

    function automatic real transadmittance(input real rf_hz);
        return front_ms * 1.0e-3 * pole(rf_hz, front_pole_ghz);
    endfunction

    function automatic real gain(input real rf_hz, input real if_hz);
        return transadmittance(rf_hz) * switching * transimpedance_ohm * pole(if_hz, if_pole_ghz);
    endfunction

    function automatic real gain_db(input real rf_hz, input real if_hz);
        return 20.0 * $log10(gain(rf_hz, if_hz));
    endfunction

    // ------------------------------------------------------------------------
    // IF offset against the trim code
    // ------------------------------------------------------------------------
    // A higher code sinks more current from X+ and lowers the IF offset. The
    // half-unit sink raises it by half a step during the search, so that the
    // search rounds to the nearest code instead of truncating.

    function automatic real offset_at(input int code, input logic half_on);
        return offset_pre_mv - lsb_mv * (real'(code) - 31.5) + (half_on ? 0.5 * lsb_mv : 0.0);
    endfunction

    always_comb if_offset_mv = offset_at(int'(trim), half);

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // It samples on the rising edge of cmp_clk and raises ready DECISION_PS
    // later, and zero with it on a zero, as late as the comparator's block
    // bench shows its strobes at 0.5 mV of overdrive. The strobes fall
    // STROBE_END_PS after cmp_clk falls, when the latch resets.

    initial begin
        ready = 1'b0;
        zero  = 1'b0;
    end

    always @(posedge cmp_clk) begin
        ready <= #(DECISION_PS) 1'b1;
        if (if_offset_mv + comparator_offset_mv <= 0.0)
            zero <= #(DECISION_PS) 1'b1;
    end

    always @(negedge cmp_clk) begin
        ready <= #(STROBE_END_PS) 1'b0;
        zero  <= #(STROBE_END_PS) 1'b0;
    end

    // ------------------------------------------------------------------------
    // SAR, the macro's own RTL
    // ------------------------------------------------------------------------

    sar_cal sar (
        .clk         (clk),
        .rst_n       (rst_n),
        .ready       (ready),
        .zero        (zero),
        .override_en (override_en),
        .override    (override),
        .cmp_clk     (cmp_clk),
        .trim        (trim),
        .half        (half),
        .done        (done)
    );

endmodule
