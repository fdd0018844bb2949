// ------------------------------------------------------------------------
// orchid_tune_model.sv    real-number model of the tuned lowpass
// ------------------------------------------------------------------------
`timescale 1ns/1fs

module orchid_tune_model (
    input  logic       clk_ref,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       retune,
    output logic       ready,
    output logic       dis,
    output logic       en,
    output logic       comp,
    output logic [5:0] code
);

    // --------------------------------------------------------------------
    // die temperature
    // --------------------------------------------------------------------
    // Starts at +temp, where the parameters were taken. A bench may set it
    // later to warm the die without a retune.
    real die_temp;

    initial
        if (!$value$plusargs("temp=%f", die_temp)) die_temp = 27.0;

    // --------------------------------------------------------------------
    // banks
    // --------------------------------------------------------------------
    real g_rep;
    real g_lpf;

    rbank_model #(.NAME("rep")) replica_bank (
        .code (code),
        .temp (die_temp),
        .g    (g_rep)
    );

    rbank_model #(.NAME("lpf")) filter_bank (
        .code (code),
        .temp (die_temp),
        .g    (g_lpf)
    );

    // --------------------------------------------------------------------
    // replica and comparator
    // --------------------------------------------------------------------
    replica_model replica (
        .dis   (dis),
        .en    (en),
        .code  (code),
        .g_rep (g_rep),
        .comp  (comp)
    );

    // --------------------------------------------------------------------
    // SAR
    // --------------------------------------------------------------------
    tune_ctrl sar (
        .clk     (clk_ref),
        .pd      (pd),
        .bias_ok (bias_ok),
        .retune  (retune),
        .comp    (comp),
        .code    (code),
        .dis     (dis),
        .en      (en),
        .ready   (ready)
    );

    // --------------------------------------------------------------------
    // filter
    // --------------------------------------------------------------------
    real k_dc;
    real f0_hz;
    real q;
    real fc_hz;

    biquad_model filter (
        .g_lpf (g_lpf),
        .temp  (die_temp),
        .k_dc  (k_dc),
        .f0_hz (f0_hz),
        .q     (q),
        .fc_hz (fc_hz)
    );

endmodule
