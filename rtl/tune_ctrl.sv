// ------------------------------------------------------------------------
// tune_ctrl.sv    SAR tuning sequencer of the replica loop
// ------------------------------------------------------------------------

module tune_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       retune,
    input  logic       comp,
    output logic [5:0] code,
    output logic       dis,
    output logic       en,
    output logic       ready
);

    // --------------------------------------------------------------------
    // reset synchroniser
    // --------------------------------------------------------------------
    // Asserted at once by pd or a low bias_ok, released on the second
    // clock edge, so the outputs clear even with the clock stopped.
    logic hold;
    logic release_meta;
    logic rst_n;

    assign hold = pd | ~bias_ok;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            release_meta <= 1'b0;
            rst_n        <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            rst_n        <= release_meta;
        end
    end

    // --------------------------------------------------------------------
    // retune edge
    // --------------------------------------------------------------------
    logic [2:0] retune_sync;
    logic       retune_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) retune_sync <= 3'b000;
        else        retune_sync <= {retune_sync[1:0], retune};
    end

    assign retune_rise = retune_sync[1] & ~retune_sync[2];

    // --------------------------------------------------------------------
    // sequencer
    // --------------------------------------------------------------------
    localparam logic [1:0] SETTLE = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] DONE   = 2'd3;

    localparam logic [5:0] MID_CODE        = 6'b100000;
    localparam logic [5:0] SETTLE_LAST     = 6'd31;
    localparam logic [5:0] FIRST_DISCHARGE = 6'd28;
    localparam logic [2:0] PERIOD_LAST     = 3'd6;
    localparam logic [2:0] CHARGE_LAST     = 3'd4;

    // One counter serves both waits. In the search its upper bits are the
    // SAR period and its lower bits the reference period within it.
    logic [1:0] state;
    logic [5:0] count;

    wire [2:0] period = count[5:3];
    wire [2:0] phase  = count[2:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            count <= '0;
            code  <= MID_CODE;
            dis   <= 1'b0;
            en    <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)

                // comparator and divider settle for 32 periods
                // The replica charges to vdda while the search waits, and
                // its first discharge steers the comparator's whole tail
                // onto the device on vhalf, whose gate charge dips vhalf by
                // several mV. That discharge therefore starts four periods
                // before the search, so vhalf has recovered by the first
                // release. Every later discharge starts from near vhalf.
                SETTLE: begin
                    en <= 1'b1;
                    if (en) count <= count + 6'd1;
                    if (en && count == FIRST_DISCHARGE)
                        dis <= 1'b1;
                    if (en && count == SETTLE_LAST) begin
                        state <= SEARCH;
                        count <= '0;
                        code  <= MID_CODE;
                    end
                end

                // 5 periods each: 1 of discharge, 4 of charge
                SEARCH: begin
                    if (phase == CHARGE_LAST) begin
                        count <= {period + 3'd1, 3'd0};

                        // The decision goes straight into the code at the
                        // sample edge, 500 ns after the release. comp has
                        // settled by then except at a tie, and the discharge
                        // period that follows gives the bit time to resolve
                        // before the next charge.
                        if (period != 3'd0)
                            code[3'd6 - period] <= ~comp;

                        if (period == PERIOD_LAST) begin
                            en    <= 1'b0;
                            ready <= 1'b1;
                            state <= DONE;
                        end else begin
                            dis <= 1'b1;
                            if (period != 3'd0)
                                code[3'd5 - period] <= 1'b1;
                        end
                    end else begin
                        count <= count + 6'd1;
                        if (phase == 3'd0)
                            dis <= 1'b0;
                    end
                end

                // hold the code until a retune edge
                DONE: begin
                    if (retune_rise) begin
                        ready <= 1'b0;
                        en    <= 1'b1;
                        count <= '0;
                        state <= SETTLE;
                    end
                end

                default: state <= SETTLE;

            endcase
        end
    end

endmodule
