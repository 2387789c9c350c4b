// ======================================================================
// pump_calibration.sv : pump code from two bracketing preset windows
// ======================================================================

module pump_calibration (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,

    input  logic        result,
    input  logic [11:0] count,
    input  logic        missing,

    output logic        window_start,
    output logic [2:0]  preset,
    output logic [3:0]  pump_code,
    output logic        done,
    output logic        failed
);

    localparam logic [11:0] TARGET      = 12'd1024;
    localparam logic [16:0] GAIN_TARGET = 17'd579;
    localparam logic [6:0]  WAIT_LAST   = 7'd63;
    localparam logic [2:0]  MIDDLE      = 3'd3;
    localparam logic [3:0]  CODE_RESET  = 4'd8;

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] MEASURE = 3'd2;
    localparam logic [2:0] SCAN    = 3'd3;
    localparam logic [2:0] FINISH  = 3'd4;

    logic [2:0]  phase;
    logic [6:0]  settle;
    logic        first;
    logic        upward;
    logic [2:0]  last_preset;
    logic [11:0] last_count;

    logic [11:0] delta;
    logic [3:0]  code;
    logic [16:0] product;
    logic [16:0] distance;
    logic [16:0] best_distance;
    logic [2:0]  chosen;

    logic        below;
    logic        bracketed;
    logic        edge_reached;
    logic [11:0] step_count;
    logic [11:0] low_error;
    logic [11:0] high_error;

    assign below        = count < TARGET;
    assign bracketed    = upward ? !below : below;
    assign edge_reached = upward ? preset == 3'd7 : preset == 3'd0;
    assign step_count   = (count > last_count) ? count - last_count : last_count - count;

    // bracketing pair: the count below 1024 and the count at or above it
    assign low_error  = below ? TARGET - count : TARGET - last_count;
    assign high_error = below ? last_count - TARGET : count - TARGET;

    // (code + 8) x delta against the target
    assign product  = (17'(code) + 17'd8) * 17'(delta);
    assign distance = (product > GAIN_TARGET) ? product - GAIN_TARGET : GAIN_TARGET - product;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            settle        <= '0;
            first         <= 1'b0;
            upward        <= 1'b0;
            last_preset   <= MIDDLE;
            last_count    <= '0;
            delta         <= '0;
            code          <= '0;
            best_distance <= '0;
            chosen        <= MIDDLE;
            preset        <= MIDDLE;
            pump_code     <= CODE_RESET;
            window_start  <= 1'b0;
            done          <= 1'b0;
            failed        <= 1'b0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;
            failed       <= 1'b0;

            if (clear) begin
                phase  <= IDLE;
                preset <= MIDDLE;
            end else begin
                case (phase)

                    IDLE: begin
                        if (start) begin
                            preset       <= MIDDLE;
                            first        <= 1'b1;
                            phase        <= MEASURE;
                            window_start <= 1'b1;
                        end
                    end

                    SETTLE: begin
                        if (settle == '0) begin
                            phase        <= MEASURE;
                            window_start <= 1'b1;
                        end else begin
                            settle <= settle - 7'd1;
                        end
                    end

                    // step one tap at a time until two taps bracket 1024
                    MEASURE: begin
                        if (result) begin
                            last_preset <= preset;
                            last_count  <= count;
                            first       <= 1'b0;
                            if (missing) begin
                                phase  <= IDLE;
                                failed <= 1'b1;
                            end else if (!first && bracketed) begin
                                delta         <= step_count;
                                if (high_error <= low_error) begin
                                    chosen <= below ? last_preset : preset;
                                end else begin
                                    chosen <= below ? preset : last_preset;
                                end
                                code          <= 4'd0;
                                best_distance <= '1;
                                phase         <= SCAN;
                            end else if (!first && edge_reached) begin
                                phase  <= IDLE;
                                failed <= 1'b1;
                            end else begin
                                if (first) begin
                                    upward <= below;
                                end
                                preset <= (first ? below : upward) ? preset + 3'd1 : preset - 3'd1;
                                settle <= WAIT_LAST;
                                phase  <= SETTLE;
                            end
                        end
                    end

                    // first code of least distance
                    SCAN: begin
                        if (distance < best_distance) begin
                            best_distance <= distance;
                            pump_code     <= code;
                        end
                        if (code == 4'd15) begin
                            preset <= chosen;
                            settle <= WAIT_LAST;
                            phase  <= FINISH;
                        end else begin
                            code <= code + 4'd1;
                        end
                    end

                    FINISH: begin
                        if (settle == '0) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            settle <= settle - 7'd1;
                        end
                    end

                    default: phase <= IDLE;

                endcase
            end
        end
    end

endmodule
