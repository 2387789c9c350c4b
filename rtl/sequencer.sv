// ======================================================================
// sequencer.sv : power-up, calibration and lock state machine
// ======================================================================

module sequencer (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       enable,
    input  logic       auto_calibrate,
    input  logic       relock,
    input  logic       band_override,
    input  logic       pump_override,
    input  logic       restart,

    input  logic       search_done,
    input  logic       search_failed,
    input  logic       gain_done,
    input  logic       gain_failed,
    input  logic       lock_found,
    input  logic       lock_lost,
    input  logic       gave_up,
    input  logic       monitor_busy,

    output logic [2:0] state,
    output logic       clear,
    output logic       search_start,
    output logic       gain_start,
    output logic       lock_start,
    output logic       calibration_failed,
    output logic       parked,
    output logic       busy,
    output logic       power,
    output logic       hold
);

    // ------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------

    localparam logic [2:0] OFF       = 3'd0;
    localparam logic [2:0] BIAS      = 3'd1;
    localparam logic [2:0] HOLD      = 3'd2;
    localparam logic [2:0] SEARCH    = 3'd3;
    localparam logic [2:0] GAIN      = 3'd4;
    localparam logic [2:0] CLOSE     = 3'd5;
    localparam logic [2:0] WAIT_LOCK = 3'd6;
    localparam logic [2:0] LOCKED    = 3'd7;

    localparam logic [7:0] BIAS_LAST = 8'd249;
    localparam logic [7:0] HOLD_LAST = 8'd63;

    logic [7:0] timer;

    assign parked = state == HOLD && timer == '0 && (!auto_calibrate || calibration_failed);
    assign busy   = state != OFF && state != LOCKED && !parked;
    assign power  = state != OFF;
    assign hold   = state != CLOSE && state != WAIT_LOCK && state != LOCKED;

    // ------------------------------------------------------------------
    // Transitions
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state              <= OFF;
            timer              <= '0;
            clear              <= 1'b0;
            search_start       <= 1'b0;
            gain_start         <= 1'b0;
            lock_start         <= 1'b0;
            calibration_failed <= 1'b0;
        end else begin
            clear        <= 1'b0;
            search_start <= 1'b0;
            gain_start   <= 1'b0;
            lock_start   <= 1'b0;

            if (state != OFF && !enable) begin
                state <= OFF;
                clear <= 1'b1;

            end else if (restart && state != OFF && state != BIAS) begin
                state              <= HOLD;
                timer              <= HOLD_LAST;
                clear              <= 1'b1;
                calibration_failed <= 1'b0;

            end else begin
                case (state)

                    OFF: begin
                        if (enable) begin
                            state              <= BIAS;
                            timer              <= BIAS_LAST;
                            calibration_failed <= 1'b0;
                        end
                    end

                    BIAS: begin
                        if (timer == '0) begin
                            state <= HOLD;
                            timer <= HOLD_LAST;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end

                    // A software window still open keeps the sequencer in
                    // HOLD, so that every calibration and lock window is
                    // its own.
                    HOLD: begin
                        if (timer != '0) begin
                            timer <= timer - 8'd1;
                        end else if (auto_calibrate && !calibration_failed && !monitor_busy) begin
                            if (!band_override) begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end else if (!pump_override) begin
                                state      <= GAIN;
                                gain_start <= 1'b1;
                            end else begin
                                state <= CLOSE;
                            end
                        end
                    end

                    SEARCH: begin
                        if (search_failed) begin
                            state              <= HOLD;
                            calibration_failed <= 1'b1;
                        end else if (search_done) begin
                            if (!pump_override) begin
                                state      <= GAIN;
                                gain_start <= 1'b1;
                            end else begin
                                state <= CLOSE;
                            end
                        end
                    end

                    GAIN: begin
                        if (gain_failed) begin
                            state              <= HOLD;
                            calibration_failed <= 1'b1;
                        end else if (gain_done) begin
                            state <= CLOSE;
                        end
                    end

                    CLOSE: begin
                        state      <= WAIT_LOCK;
                        lock_start <= 1'b1;
                    end

                    WAIT_LOCK: begin
                        if (gave_up) begin
                            state              <= HOLD;
                            calibration_failed <= 1'b1;
                        end else if (lock_found) begin
                            state <= LOCKED;
                        end
                    end

                    // relock runs the whole calibration again
                    default: begin
                        if (lock_lost) begin
                            if (relock) begin
                                state <= HOLD;
                                timer <= HOLD_LAST;
                                clear <= 1'b1;
                            end else begin
                                state <= WAIT_LOCK;
                            end
                        end
                    end

                endcase
            end
        end
    end

endmodule
