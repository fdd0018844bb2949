// ------------------------------------------------------------------------
// rbank_model.sv    conductance of one 6-bit resistor bank
// ------------------------------------------------------------------------
`timescale 1ns/1fs

// NAME picks the plusargs (+rep_g_fixed, +lpf_r_section3, ...), so the
// replica bank and the filter banks take their own measured values.
module rbank_model #(
    parameter string NAME = "lpf"
) (
    input  logic [5:0] code,
    input  real        temp,
    output real        g
);

    // --------------------------------------------------------------------
    // parameters
    // --------------------------------------------------------------------
    // Section k holds 2^(5-k) resistor units in series, and its switch is
    // 2^(5-k) times narrower than section 5's, whose on-resistance is r_switch.
    real g_fixed;
    real r_switch;
    real r_section [0:5];
    real tc_g;
    real temp_fit;
    real r_unit;
    real value;
    logic loaded = 1'b0;

    initial begin
        r_unit = 17.16e3;
        if (!$value$plusargs({NAME, "_g_fixed=%f"},    g_fixed))  g_fixed  = 1.6025e-4;
        if (!$value$plusargs({NAME, "_r_switch=%f"},   r_switch)) r_switch = 25.1;
        if (!$value$plusargs({NAME, "_tc_g=%f"},       tc_g))     tc_g     = 0.0;
        if (!$value$plusargs("temp=%f",                temp_fit)) temp_fit = 27.0;
        for (int k = 0; k < 6; k++)
            if ($value$plusargs($sformatf("%s_r_section%0d=%%f", NAME, k), value))
                r_section[k] = value;
            else
                r_section[k] = (2.0 ** (5 - k)) * r_unit;
        loaded = 1'b1;
    end

    // --------------------------------------------------------------------
    // G(code)
    // --------------------------------------------------------------------
    real g_switched;

    always @(code, temp, loaded) begin
        g_switched = 0.0;
        for (int k = 0; k < 6; k++)
            if (code[k])
                g_switched = g_switched + 1.0 / (r_section[k] + (2.0 ** (5 - k)) * r_switch);
        g = (g_fixed + g_switched) * (1.0 + tc_g * (temp - temp_fit));
    end

endmodule
