// ------------------------------------------------------------------------
// logic.sv    self-checking bench of tune_ctrl on the model
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    // --------------------------------------------------------------------
    // stimulus and device
    // --------------------------------------------------------------------
    localparam real PERIOD_NS          = 125.0;
    localparam real WINDOW_NS          = 500.0;
    localparam real DISCHARGE_NS       = 125.0;
    localparam real FIRST_DISCHARGE_NS = 500.0;
    localparam real READY_MAX_NS       = 20000.0;
    localparam real CUTOFF_HZ          = 1.0e6;
    localparam real CUTOFF_TOLERANCE   = 0.03;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b1;
    logic       pd;
    logic       bias_ok;
    logic       retune   = 1'b0;
    logic       ready;
    logic       dis;
    logic       en;
    logic       comp;
    logic [5:0] code;

    orchid_tune_model dut (
        .clk_ref(clk), .pd(pd), .bias_ok(bias_ok), .retune(retune),
        .ready(ready), .dis(dis), .en(en), .comp(comp), .code(code)
    );

    always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

    // --------------------------------------------------------------------
    // case bookkeeping
    // --------------------------------------------------------------------
    string  suite;
    string  prefix;
    real    rc_scale;
    integer passed = 0;
    integer failed = 0;

    task automatic check(input string name, input logic condition, input string detail);
        if (condition === 1'b1) begin
            passed = passed + 1;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed = failed + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // --------------------------------------------------------------------
    // unknown outputs
    // --------------------------------------------------------------------
    // Each change from known outputs to an X or Z on any of them counts once,
    // sampled every 5 ns from 1 ns after the bench asserts the reset.
    // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction
    // XOR is used to find X or Z.
    integer unknown       = 0;
    logic   was_unknown   = 1'b0;
    logic   now_unknown;

    initial begin
        #2;
        forever begin
            now_unknown = (^{code, dis, en, ready, comp} === 1'bx);
            if (now_unknown && !was_unknown) begin
                unknown = unknown + 1;
                $display("NOTE unknown output at %0.1f ns: code %b dis %b en %b ready %b comp %b",
                         $realtime, code, dis, en, ready, comp);
            end
            was_unknown = now_unknown;
            #5;
        end
    end

    // --------------------------------------------------------------------
    // tunings
    // --------------------------------------------------------------------
    integer starts   = 0;
    integer tunings  = 0;

    always @(posedge en)    starts  = starts + 1;
    always @(posedge ready) tunings = tunings + 1;

    // --------------------------------------------------------------------
    // SAR scoreboard
    // --------------------------------------------------------------------
    // The expected code is rebuilt from comp at the fourth clock edge of
    // each charge phase, independently of the sequencer's own counters.
    integer     window          = 0;
    integer     charge_edges    = 0;
    integer     sar_errors      = 0;
    logic       searching       = 1'b0;
    logic [5:0] expected        = 6'b100000;
    real        discharge_start = 0.0;
    real        charge_start    = 0.0;

    always @(posedge en) begin
        window   = 0;
        expected = 6'b100000;
    end

    always @(negedge en) searching = 1'b0;

    always @(posedge dis) begin
        discharge_start = $realtime;
        if (en === 1'b1) searching = 1'b1;
    end

    always @(negedge dis) begin
        charge_start = $realtime;
        charge_edges = 0;
    end

    // A reset also drops dis, so the discharge is judged at the next edge.
    always @(posedge clk) begin
        if (searching && en === 1'b1 && dis === 1'b0) begin
            charge_edges = charge_edges + 1;
            if (charge_edges == 1 &&
                charge_start - discharge_start != (window == 0 ? FIRST_DISCHARGE_NS : DISCHARGE_NS)) begin
                sar_errors = sar_errors + 1;
                $display("NOTE discharge of %0.1f ns in window %0d", charge_start - discharge_start, window);
            end
            if (charge_edges == 4) sample_window();
        end
    end

    task automatic sample_window();
        integer bit_index;
        if ($realtime - charge_start != WINDOW_NS) begin
            sar_errors = sar_errors + 1;
            $display("NOTE charge of %0.1f ns in window %0d", $realtime - charge_start, window);
        end
        if (window > 6) begin
            sar_errors = sar_errors + 1;
            $display("NOTE charge window %0d in one tuning", window);
        end else if (code !== expected) begin
            sar_errors = sar_errors + 1;
            $display("NOTE code %b in window %0d, %b expected", code, window, expected);
        end
        if (window >= 1 && window <= 6) begin
            bit_index = 6 - window;
            if (comp === 1'b1) expected[bit_index] = 1'b0;
            if (bit_index > 0) expected[bit_index - 1] = 1'b1;
        end
        window = window + 1;
    endtask

    // --------------------------------------------------------------------
    // helpers
    // --------------------------------------------------------------------
    // Waits for ready with a limit and returns whether it rose in time.
    task automatic wait_ready(input real limit_ns, output logic rose, output real elapsed_ns);
        real start;
        start = $realtime;
        rose  = 1'b0;
        fork
            begin : wait_edge
                @(posedge ready);
                rose = 1'b1;
                disable wait_limit;
            end
            begin : wait_limit
                #(limit_ns);
                disable wait_edge;
            end
        join
        elapsed_ns = $realtime - start;
    endtask

    task automatic release_reset();
        pd      = 1'b0;
        bias_ok = 1'b1;
    endtask

    function automatic logic cutoff_ok();
        cutoff_ok = dut.fc_hz >= CUTOFF_HZ * (1.0 - CUTOFF_TOLERANCE) &&
                    dut.fc_hz <= CUTOFF_HZ * (1.0 + CUTOFF_TOLERANCE);
    endfunction

    function automatic string outputs_text();
        outputs_text = $sformatf("dis en ready = %b%b%b, code %0d", dis, en, ready, code);
    endfunction

    // One tuning from release, with its checks under the given prefix.
    task automatic tune_and_check(input string name, input logic check_cutoff);
        logic   rose;
        real    ready_ns;
        integer starts_before;
        integer tunings_before;
        starts_before  = starts;
        tunings_before = tunings;
        release_reset();
        wait_ready(READY_MAX_NS, rose, ready_ns);
        #(PERIOD_NS);
        check({name, "_ready_time"}, rose,
              $sformatf("ready %0.3f us after release", ready_ns / 1000.0));
        check({name, "_one_tuning"}, starts - starts_before == 1 && tunings - tunings_before == 1,
              $sformatf("%0d start, %0d ready", starts - starts_before, tunings - tunings_before));
        check({name, "_code"}, ready === 1'b1 && code === expected && window == 7,
              $sformatf("code %0d, %0d expected from %0d charge windows", code, expected, window));
        if (check_cutoff)
            check({name, "_cutoff"}, cutoff_ok(),
                  $sformatf("model cutoff %0.4f MHz at code %0d", dut.fc_hz / 1.0e6, code));
    endtask

    // --------------------------------------------------------------------
    // main suite
    // --------------------------------------------------------------------
    task automatic main_suite();
        logic       rose;
        real        ready_ns;
        logic [5:0] reference_code;
        integer     starts_before;
        integer     tunings_before;

        // reset with no clock
        clock_on = 1'b0;
        #20;
        check("reset_pd_no_clock", {dis, en, ready} === 3'b000 && code === 6'd32 && comp !== 1'bx,
              $sformatf("%s, comp %b, pd high and no clock edge yet", outputs_text(), comp));

        // no pd pulse first, bias_ok late
        pd = 1'b0;
        clock_on = 1'b1;
        #3310;
        check("unknown_start_outputs", {dis, en, ready} === 3'b000 && code === 6'd32,
              $sformatf("%s while bias_ok is low", outputs_text()));
        tune_and_check("wake_up", 1'b1);
        reference_code = code;

        // clock stopped in power-down
        pd = 1'b1;
        #(3.3 * PERIOD_NS);
        clock_on = 1'b0;
        #(40 * PERIOD_NS);
        check("pd_clock_stopped_outputs", {dis, en, ready} === 3'b000 && code === 6'd32,
              $sformatf("%s after 5 us of pd with the clock stopped", outputs_text()));
        clock_on = 1'b1;
        #(3.3 * PERIOD_NS);
        tune_and_check("pd_clock_stopped_wake", 1'b0);
        check("pd_clock_stopped_same_code", code === reference_code,
              $sformatf("code %0d, %0d at the first wake-up", code, reference_code));

        // pd toggled in the middle of a search
        pd = 1'b1;
        #(2.2 * PERIOD_NS);
        pd = 1'b0;
        wait (window == 3);
        #(2.3 * PERIOD_NS);
        pd = 1'b1;
        #1;
        check("pd_toggle_search_clears", {dis, en, ready} === 3'b000 && code === 6'd32,
              $sformatf("%s 1 ns after pd rose in charge window 3", outputs_text()));
        #(2 * PERIOD_NS);
        tune_and_check("pd_toggle_search", 1'b0);
        check("pd_toggle_search_same_code", code === reference_code,
              $sformatf("code %0d, %0d at the first wake-up", code, reference_code));

        // pd with the clock stopped in a search
        pd = 1'b1;
        #(2.2 * PERIOD_NS);
        pd = 1'b0;
        wait (dis === 1'b1);
        #(1.3 * PERIOD_NS);
        clock_on = 1'b0;
        #1;
        pd = 1'b1;
        #1;
        check("pd_async_search", {dis, en, ready} === 3'b000 && code === 6'd32,
              $sformatf("%s 1 ns after pd, clock stopped", outputs_text()));
        #(3 * PERIOD_NS);
        clock_on = 1'b1;

        // bias_ok falling during a search
        tune_and_check("bias_ok_search_first", 1'b0);
        pd = 1'b1;
        #(2.2 * PERIOD_NS);
        pd = 1'b0;
        wait (window == 4);
        #(5.6 * PERIOD_NS);
        starts_before  = starts;
        tunings_before = tunings;
        bias_ok = 1'b0;
        #1;
        check("bias_ok_search_clears", {dis, en, ready} === 3'b000 && code === 6'd32,
              $sformatf("%s 1 ns after bias_ok fell in charge window 4", outputs_text()));
        #(6 * PERIOD_NS);
        check("bias_ok_search_held", {dis, en, ready} === 3'b000 && starts == starts_before,
              $sformatf("%s, %0d start while bias_ok is low", outputs_text(), starts - starts_before));
        tune_and_check("bias_ok_search", 1'b0);
        check("bias_ok_search_same_code", code === reference_code,
              $sformatf("code %0d, %0d at the first wake-up", code, reference_code));

        // bias_ok low with the clock stopped, after ready and in the settle wait
        clock_on = 1'b0;
        #(0.4 * PERIOD_NS);
        bias_ok = 1'b0;
        #1;
        check("bias_ok_async_ready", {dis, en, ready} === 3'b000,
              $sformatf("%s 1 ns after bias_ok fell, clock stopped", outputs_text()));
        clock_on = 1'b1;
        #(3 * PERIOD_NS);
        bias_ok = 1'b1;
        wait (en === 1'b1);
        #(5 * PERIOD_NS);
        clock_on = 1'b0;
        #(0.4 * PERIOD_NS);
        bias_ok = 1'b0;
        #1;
        check("bias_ok_async_settle", {dis, en, ready} === 3'b000,
              $sformatf("%s 1 ns after bias_ok fell, clock stopped", outputs_text()));
        clock_on = 1'b1;

        // retune pulse of one period
        tune_and_check("retune_base", 1'b0);
        #(7.3 * PERIOD_NS);
        starts_before  = starts;
        tunings_before = tunings;
        retune = 1'b1;
        #(PERIOD_NS);
        retune = 1'b0;
        #(4 * PERIOD_NS);
        check("retune_pulse_ready_falls", ready === 1'b0,
              $sformatf("ready %b four periods after the pulse", ready));
        wait_ready(READY_MAX_NS, rose, ready_ns);
        #(READY_MAX_NS);
        check("retune_pulse_one_tuning",
              ready === 1'b1 && starts - starts_before == 1 && tunings - tunings_before == 1,
              $sformatf("%0d start, %0d ready", starts - starts_before, tunings - tunings_before));
        check("retune_pulse_code", code === expected && code === reference_code,
              $sformatf("code %0d, %0d expected, %0d at the first wake-up", code, expected, reference_code));

        // retune level held past ready
        starts_before  = starts;
        tunings_before = tunings;
        retune = 1'b1;
        #(2 * READY_MAX_NS);
        check("retune_level_one_tuning",
              ready === 1'b1 && starts - starts_before == 1 && tunings - tunings_before == 1,
              $sformatf("%0d start, %0d ready with retune held for %0.0f us",
                        starts - starts_before, tunings - tunings_before, 2 * READY_MAX_NS / 1000.0));
        retune = 1'b0;
        #(READY_MAX_NS);
        check("retune_release_no_tuning", ready === 1'b1 && tunings - tunings_before == 1,
              $sformatf("%0d ready after retune fell", tunings - tunings_before));

        // retune during a tuning
        pd = 1'b1;
        #(2.2 * PERIOD_NS);
        starts_before  = starts;
        tunings_before = tunings;
        pd = 1'b0;
        #(10 * PERIOD_NS);
        retune = 1'b1;
        #(2 * PERIOD_NS);
        retune = 1'b0;
        wait (ready === 1'b1);
        #(READY_MAX_NS);
        check("retune_during_tuning_ignored",
              ready === 1'b1 && starts - starts_before == 1 && tunings - tunings_before == 1 &&
              code === reference_code,
              $sformatf("%0d start, %0d ready, code %0d", starts - starts_before,
                        tunings - tunings_before, code));
    endtask

    // --------------------------------------------------------------------
    // range suites
    // --------------------------------------------------------------------
    // One wake-up at a pushed RC product, which must end on the given code.
    task automatic range_suite(input string name, input integer end_code);
        #(3.3 * PERIOD_NS);
        tune_and_check(name, 1'b0);
        check({name, "_end"}, code === end_code[5:0],
              $sformatf("code %0d at rc_scale %0.3f, %0d expected", code, rc_scale, end_code));
    endtask

    // Reset by bias_ok alone with no clock, then one wake-up.
    task automatic reset_bias_ok_suite();
        clock_on = 1'b0;
        #20;
        check("reset_bias_ok_no_clock", {dis, en, ready} === 3'b000 && code === 6'd32 && comp !== 1'bx,
              $sformatf("%s, comp %b, bias_ok low and no clock edge yet", outputs_text(), comp));
        clock_on = 1'b1;
        #(3.3 * PERIOD_NS);
        tune_and_check("reset_bias_ok_wake", 1'b1);
    endtask

    // One wake-up inside the range, which must meet the cutoff.
    task automatic sweep_suite();
        #(3.3 * PERIOD_NS);
        tune_and_check(prefix, 1'b1);
    endtask

    // --------------------------------------------------------------------
    // sequence
    // --------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("suite=%s", suite)) suite = "main";
        if (!$value$plusargs("rc_scale=%f", rc_scale)) rc_scale = 1.0;
        if (suite == "sweep") prefix = $sformatf("sweep_%0.0f", 100.0 * rc_scale);
        else                  prefix = suite;

        // The reset is asserted after time 0, where Icarus can miss its edge.
        #1;
        pd      = (suite != "reset_bias_ok");
        bias_ok = 1'b0;

        if (suite == "main")
            main_suite();
        else if (suite == "code_low")
            range_suite("code_low", 0);
        else if (suite == "code_high")
            range_suite("code_high", 63);
        else if (suite == "sweep")
            sweep_suite();
        else if (suite == "reset_bias_ok")
            reset_bias_ok_suite();
        else
            check("suite_known", 1'b0, $sformatf("no suite named %s", suite));

        check({prefix, "_sar_sequence"}, sar_errors == 0,
              $sformatf("%0d charge windows off in code or timing", sar_errors));
        summary();
    end

    task automatic summary();
        $display("SUITE %s rc_scale %0.3f: %0d passed, %0d failed, %0d unknown",
                 suite, rc_scale, passed, failed, unknown);
        $finish(0);
    endtask

    // A wait that never ends is a failure, not a hang.
    initial begin
        #(1.0e6);
        check("watchdog", 1'b0, "sequence still running after 1 ms");
        summary();
    end

endmodule
