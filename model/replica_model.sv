// ------------------------------------------------------------------------
// replica_model.sv    replica charge and comparator decision
// ------------------------------------------------------------------------
`timescale 1ns/1fs

module replica_model (
    input  logic       dis,
    input  logic       en,
    input  logic [5:0] code,
    input  real        g_rep,
    output logic       comp
);

    // --------------------------------------------------------------------
    // parameters
    // --------------------------------------------------------------------
    // c_rep is the whole node at code 0 and c_rep_step its growth per code
    // step from the dummy channels. t_dis is the path from the logic's dis
    // edge to the release of the node, and t_delay the path from the
    // crossing to the logic's comp input, with the bridges of the macro.
    real c_rep;
    real c_rep_step;
    real vdda;
    real vhalf;
    real v_offset;
    real t_delay;
    real t_dis;
    real rc_scale;
    logic loaded = 1'b0;

    initial begin
        if (!$value$plusargs("c_rep=%f",      c_rep))      c_rep      = 1.508e-10;
        if (!$value$plusargs("c_rep_step=%f", c_rep_step)) c_rep_step = 1.95e-14;
        if (!$value$plusargs("vdda=%f",       vdda))       vdda       = 1.8;
        if (!$value$plusargs("vhalf=%f",      vhalf))      vhalf      = vdda / 2.0;
        if (!$value$plusargs("v_offset=%f",   v_offset))   v_offset   = 0.0;
        if (!$value$plusargs("t_delay=%f",    t_delay))    t_delay    = 7.09e-9;
        if (!$value$plusargs("t_dis=%f",      t_dis))      t_dis      = 1.01e-9;
        if (!$value$plusargs("rc_scale=%f",   rc_scale))   rc_scale   = 1.0;
        loaded = 1'b1;
    end

    // --------------------------------------------------------------------
    // crossing time
    // --------------------------------------------------------------------
    real c_node;
    real t_cross;

    always @(code, g_rep, loaded) begin
        c_node  = rc_scale * (c_rep + c_rep_step * code);
        t_cross = t_dis + (c_node / g_rep) * $ln(vdda / (vdda - vhalf - v_offset)) + t_delay;
    end

    // --------------------------------------------------------------------
    // comparator output
    // --------------------------------------------------------------------
    // Every edge of dis or en cancels a decision still pending, so a late
    // crossing never shows up in the next discharge.
    integer charge = 0;

    task automatic decide(input integer this_charge, input real wait_s);
        #(wait_s * 1.0e9);
        if (this_charge == charge)
            comp = 1'b1;
    endtask

    initial comp = 1'b0;

    always @(dis, en) begin
        charge = charge + 1;
        comp   = 1'b0;
        if (en === 1'b1 && dis === 1'b0)
            fork
                decide(charge, t_cross);
            join_none
    end

endmodule
