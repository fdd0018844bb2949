// ------------------------------------------------------------------------
// orchid_tune_model_tb.sv    wake-up run of the model for its benches
// ------------------------------------------------------------------------
`timescale 1ns/1fs

module orchid_tune_model_tb;

    logic       clk_ref = 1'b0;
    logic       pd      = 1'b1;
    logic       bias_ok = 1'b0;
    logic       retune  = 1'b0;
    logic       ready;
    logic       dis;
    logic       en;
    logic       comp;
    logic [5:0] code;

    orchid_tune_model dut (.*);

    // --------------------------------------------------------------------
    // filter at any code
    // --------------------------------------------------------------------
    logic [5:0] probe_code = '0;
    real        probe_g;
    real        probe_k_dc;
    real        probe_f0_hz;
    real        probe_q;
    real        probe_fc_hz;

    rbank_model #(.NAME("lpf")) probe_bank (
        .code (probe_code),
        .temp (dut.die_temp),
        .g    (probe_g)
    );

    biquad_model probe_filter (
        .g_lpf (probe_g),
        .temp  (dut.die_temp),
        .k_dc  (probe_k_dc),
        .f0_hz (probe_f0_hz),
        .q     (probe_q),
        .fc_hz (probe_fc_hz)
    );

    always #62.5 clk_ref = ~clk_ref;

    // --------------------------------------------------------------------
    // wake-up and report
    // --------------------------------------------------------------------
    // +warm_temp=T warms the die after ready without a retune, and
    // +all_codes lists the cutoff at every code once the search is done.
    real warm_temp;
    real wake_time;

    initial begin
        #2000 pd = 1'b0;
        #500  bias_ok = 1'b1;
        wake_time = $realtime;

        fork
            @(posedge ready);
            #30000;
        join_any
        if (ready !== 1'b1) begin
            $display("error: ready never rose");
            $finish;
        end
        #1000;

        $display("code = %0d", code);
        $display("t_ready_us = %.4f", ($realtime - 1000.0 - wake_time) / 1000.0);
        $display("k_dc = %.6f", dut.k_dc);
        $display("q = %.5f", dut.q);
        $display("f0_mhz = %.6f", dut.f0_hz / 1.0e6);
        $display("fc_mhz = %.6f", dut.fc_hz / 1.0e6);

        if ($value$plusargs("warm_temp=%f", warm_temp)) begin
            dut.die_temp = warm_temp;
            #1;
            $display("fc_warm_mhz = %.6f", dut.fc_hz / 1.0e6);
        end

        if ($test$plusargs("all_codes")) begin
            for (int k = 0; k < 64; k++) begin
                probe_code = k[5:0];
                #1;
                $display("code_fc_mhz %0d %.6f", k, probe_fc_hz / 1.0e6);
            end
        end
        $finish;
    end

endmodule
