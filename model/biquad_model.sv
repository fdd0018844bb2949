// ------------------------------------------------------------------------
// biquad_model.sv    MFB lowpass with a finite-bandwidth op-amp
// ------------------------------------------------------------------------
`timescale 1ns/1fs

module biquad_model (
    input  real g_lpf,
    input  real temp,
    output real k_dc,
    output real f0_hz,
    output real q,
    output real fc_hz
);

    // --------------------------------------------------------------------
    // parameters
    // --------------------------------------------------------------------
    // c2 is each side's feedback capacitor and cx the floating one between
    // X+ and X-, which the half circuit sees as 2 cx to ground. The op-amp
    // is a0 / ((1 + s/wp1)(1 + s/wp2)) with wp1 = 2 pi gbw_hz / a0.
    real c2;
    real cx;
    real a0;
    real gbw_hz;
    real f_p2_hz;
    real f_tone;
    real rc_scale;
    real tc_c;
    real tc_gbw;
    real temp_fit;
    logic loaded = 1'b0;

    initial begin
        if (!$value$plusargs("c2=%f",       c2))       c2       = 16.0e-12;
        if (!$value$plusargs("cx=%f",       cx))       cx       = 36.0e-12;
        if (!$value$plusargs("a0=%f",       a0))       a0       = 1004.0;
        if (!$value$plusargs("gbw_hz=%f",   gbw_hz))   gbw_hz   = 296.0e6;
        if (!$value$plusargs("f_p2_hz=%f",  f_p2_hz))  f_p2_hz  = 1.0e15;
        if (!$value$plusargs("f_tone=%f",   f_tone))   f_tone   = 1.0e6;
        if (!$value$plusargs("rc_scale=%f", rc_scale)) rc_scale = 1.0;
        if (!$value$plusargs("tc_c=%f",     tc_c))     tc_c     = 0.0;
        if (!$value$plusargs("tc_gbw=%f",   tc_gbw))   tc_gbw   = 0.0;
        if (!$value$plusargs("temp=%f",     temp_fit)) temp_fit = 27.0;
        loaded = 1'b1;
    end

    // --------------------------------------------------------------------
    // response of the half circuit
    // --------------------------------------------------------------------
    // H = -G^2 / ((3G + sC1)(sC2 + (G + sC2) e) + G^2 - G^2 e), where
    // e = 1/A is the op-amp's input over its output.
    real c1_now;
    real c2_now;
    real gbw_now;

    task automatic response(input real f, output real h_re, output real h_im);
        real w;
        real e_re, e_im;
        real wp1, wp2;
        real a_re, a_im, b_re, b_im, d_re, d_im, mag;
        w   = 2.0 * 3.141592653589793 * f;
        wp1 = 2.0 * 3.141592653589793 * gbw_now / a0;
        wp2 = 2.0 * 3.141592653589793 * f_p2_hz;

        // e = (1 + jw/wp1)(1 + jw/wp2) / a0
        e_re = (1.0 - w * w / (wp1 * wp2)) / a0;
        e_im = (w / wp1 + w / wp2) / a0;

        // a = 3G + jwC1, b = jwC2 + (G + jwC2) e
        a_re = 3.0 * g_lpf;
        a_im = w * c1_now;
        b_re = g_lpf * e_re - w * c2_now * e_im;
        b_im = w * c2_now + g_lpf * e_im + w * c2_now * e_re;

        // d = a b + G^2 (1 - e)
        d_re = a_re * b_re - a_im * b_im + g_lpf * g_lpf * (1.0 - e_re);
        d_im = a_re * b_im + a_im * b_re - g_lpf * g_lpf * e_im;

        mag  = d_re * d_re + d_im * d_im;
        h_re = -g_lpf * g_lpf * d_re / mag;
        h_im =  g_lpf * g_lpf * d_im / mag;
    endtask

    // --------------------------------------------------------------------
    // K, f0, Q and the -3 dB cutoff
    // --------------------------------------------------------------------
    // f0 and Q are fitted from K and the gain at one tone, as the tune
    // bench fits the transistors, so that both read the same biquad.
    real dc_re, dc_im, tone_re, tone_im;
    real ratio_re, ratio_im, w_tone, w0, shape, stretch;

    always @(g_lpf, temp, loaded) begin
        c1_now  = 2.0 * cx * rc_scale * (1.0 + tc_c * (temp - temp_fit));
        c2_now  = c2 * rc_scale * (1.0 + tc_c * (temp - temp_fit));
        gbw_now = gbw_hz * (1.0 + tc_gbw * (temp - temp_fit));

        response(0.0, dc_re, dc_im);
        response(f_tone, tone_re, tone_im);
        k_dc = dc_re;

        // K / H(j w_tone)
        ratio_re = k_dc * tone_re / (tone_re * tone_re + tone_im * tone_im);
        ratio_im = -k_dc * tone_im / (tone_re * tone_re + tone_im * tone_im);
        w_tone   = 2.0 * 3.141592653589793 * f_tone;
        w0       = w_tone / $sqrt(1.0 - ratio_re);
        q        = w_tone / (w0 * ratio_im);
        f0_hz    = w0 / (2.0 * 3.141592653589793);

        shape   = 2.0 - 1.0 / (q * q);
        stretch = (shape + $sqrt(shape * shape + 4.0)) / 2.0;
        fc_hz   = f0_hz * $sqrt(stretch);
    end

endmodule
