// ======================================================================
// pump_calibration.sv : pump code from the local gain at the lock point
// ======================================================================

module pump_calibration (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,

    input  logic        result,
    input  logic [11:0] count,
    input  logic        missing,
    input  logic        override,
    input  logic [3:0]  override_code,

    output logic        window_start,
    output logic [2:0]  preset,
    output logic [3:0]  pump_code,
    output logic        done,
    output logic        failed
);

    localparam logic [11:0] TARGET      = 12'd1024;
    localparam logic [16:0] GAIN_TARGET = 17'd643;  // aim of 5.25 MHz, doc/controller.rst
    localparam logic [5:0]  BASE_FINS   = 6'd25;   // pump base, fins of the n source
    localparam logic [5:0]  CODE_FINS   = 6'd3;    // fins a code step
    localparam logic [6:0]  WAIT_LAST   = 7'd63;
    localparam logic [2:0]  MIDDLE      = 3'd3;
    localparam logic [3:0]  CODE_RESET  = 4'd8;
    localparam logic [5:0]  SLOPE_LAST  = 6'd61;  // the last step of SLOPE, below

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] MEASURE = 3'd2;
    localparam logic [2:0] SCAN    = 3'd3;
    localparam logic [2:0] FINISH  = 3'd4;
    localparam logic [2:0] SLOPE   = 3'd5;

    logic [2:0]  phase;
    logic [6:0]  settle;
    logic        calibrated;       // GAIN has finished since the last clear
    logic        first;
    logic        upward;
    logic [2:0]  last_preset;
    logic [11:0] last_count;
    logic [11:0] prior_count;      // the count before last_count
    logic        walked;           // two windows came before this one
    logic        extra;            // this window is the third tap's
    logic        behind;           // the third tap lies behind the pair

    // counts of three neighbouring taps, lowest tap first
    logic [11:0] count_a;
    logic [11:0] count_b;
    logic [11:0] count_c;

    logic [11:0] delta;
    logic [2:0]  chosen;

    // 2 x delta x the local count step: span x delta + 2 x bend x error
    // Widths hold the extremes of 12-bit counts: |span x delta| below
    // 2^24, |2 x bend x error| below 2^26, so their sum fits 28 bits, a
    // code of 15 (70 fins) times the slope fits 34, and that less the aim
    // (below 2^24) fits 35 with its sign.
    logic signed [13:0] span;
    logic signed [14:0] bend;
    logic signed [13:0] error;
    logic        [11:0] error_size;  // |error|: counts run 0 to 4095, so at most 3071
    logic        [26:0] slope;
    logic        [26:0] chosen_slope;
    logic        [28:0] slope_step3;   // 3 x slope, a code step of the product

    // Every product is made by one shift-add unit over the SLOPE step's
    // cycles, one multiplier bit a cycle: arithmetic used once a
    // calibration does not need array multipliers (they were over half of
    // the controller's cells).  A multiplier is an unsigned magnitude; the
    // sign rides on the multiplicand.  SCAN then steps the product by
    // 3 x slope a code with the same adder.
    logic        [5:0]  slope_step;    // 0 to SLOPE_LAST
    logic signed [34:0] sum;
    logic signed [34:0] addend;        // multiplicand, doubled each cycle
    logic        [11:0] multiplier;    // bits still to add, lowest first
    logic               local_positive;
    logic        [3:0]  code;
    logic        [33:0] distance;      // |(3 x code + 25) x slope - 6 x 643 x delta|
    logic        [33:0] best_distance;

    logic        below;
    logic        bracketed;
    logic        edge_reached;
    logic        near_current;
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

    // the pair's tap nearest the lock point is this window's
    assign near_current = (high_error <= low_error) ? !below : below;

    // The lock point lies between the bracketing taps at x = error / delta
    // taps from the middle tap b.  A parabola through the three counts has
    // the slope span / 2 + bend x x there, so 2 x delta x slope is
    // span x delta + 2 x bend x error.  Where the bend makes that zero or
    // less, the chord of the bracketing pair stands in (2 x delta x delta).
    assign span       = 14'(count_c) - 14'(count_a);
    assign bend       = 15'(count_c) - 15'd2 * 15'(count_b) + 15'(count_a);
    assign error      = 14'(TARGET) - 14'(count_b);
    assign error_size = error[13] ? 12'(-error) : 12'(error);

    // The current is (3 x code + 25) / 3 code steps, so (3 x code + 25) x
    // slope stands against 6 x delta x the target; in SCAN, sum holds the
    // difference for the code.
    assign chosen_slope = local_positive ? slope : 27'(sum);
    assign distance     = sum[34] ? 34'(-sum) : 34'(sum);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            settle        <= '0;
            calibrated    <= 1'b0;
            first         <= 1'b0;
            upward        <= 1'b0;
            last_preset   <= MIDDLE;
            last_count    <= '0;
            prior_count   <= '0;
            walked        <= 1'b0;
            extra         <= 1'b0;
            behind        <= 1'b0;
            count_a       <= '0;
            count_b       <= '0;
            count_c       <= '0;
            slope         <= '0;
            slope_step    <= '0;
            slope_step3   <= '0;
            sum           <= '0;
            addend        <= '0;
            multiplier    <= '0;
            local_positive <= 1'b0;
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

            // Without a calibrated code the override's code becomes the
            // code, so that clearing pump_override in lock keeps the
            // current the loop locked with.
            if (override && !calibrated) begin
                pump_code <= override_code;
            end

            if (clear) begin
                phase      <= IDLE;
                preset     <= MIDDLE;
                calibrated <= 1'b0;
            end else begin
                case (phase)

                    IDLE: begin
                        if (start) begin
                            preset       <= MIDDLE;
                            calibrated   <= 1'b0;
                            first        <= 1'b1;
                            walked       <= 1'b0;
                            extra        <= 1'b0;
                            behind       <= 1'b0;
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

                    // Step one tap at a time until two taps bracket 1024,
                    // then take a third on the lock point's side, so that
                    // the middle tap is the pair's tap nearest the lock
                    // point: the next one on when this window's tap is the
                    // nearer, else the one behind the pair, which the walk
                    // measured if two windows came before this one (a walk
                    // from 3 that brackets at once measures tap 2 or 4).
                    // At the rail the tap behind stands in.
                    MEASURE: begin
                        slope_step <= '0;
                        if (result) begin
                            last_preset <= preset;
                            last_count  <= count;
                            prior_count <= last_count;
                            walked      <= !first;
                            first       <= 1'b0;
                            if (missing) begin
                                phase  <= IDLE;
                                preset <= MIDDLE;
                                failed <= 1'b1;
                            end else if (extra) begin
                                if (upward ^ behind) begin
                                    count_c <= count;
                                end else begin
                                    count_a <= count;
                                end
                                phase <= SLOPE;
                            end else if (!first && bracketed) begin
                                delta <= step_count;
                                if (high_error <= low_error) begin
                                    chosen <= below ? last_preset : preset;
                                end else begin
                                    chosen <= below ? preset : last_preset;
                                end
                                if (near_current && !edge_reached) begin
                                    count_a <= upward ? last_count : count_a;
                                    count_b <= count;
                                    count_c <= upward ? count_c : last_count;
                                    extra   <= 1'b1;
                                    behind  <= 1'b0;
                                    preset  <= upward ? preset + 3'd1 : preset - 3'd1;
                                    settle  <= WAIT_LAST;
                                    phase   <= SETTLE;
                                end else if (walked) begin
                                    count_a <= upward ? prior_count : count;
                                    count_b <= last_count;
                                    count_c <= upward ? count : prior_count;
                                    phase   <= SLOPE;
                                end else begin
                                    count_a <= upward ? count_a : count;
                                    count_b <= last_count;
                                    count_c <= upward ? count : count_c;
                                    extra   <= 1'b1;
                                    behind  <= 1'b1;
                                    preset  <= upward ? last_preset - 3'd1 : last_preset + 3'd1;
                                    settle  <= WAIT_LAST;
                                    phase   <= SETTLE;
                                end
                            end else if (!first && edge_reached) begin
                                phase  <= IDLE;
                                preset <= MIDDLE;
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

                    // Steps 0 to 25: local = span x delta + 2 x bend x
                    // error, kept at 26 if above zero; 26 to 38: the
                    // chord's 2 x delta x delta; 39: the choice, then
                    // 3 x slope (to 42), 25 x slope (to 48) and less
                    // 6 x 643 x delta (to 61), the product of code 0
                    // against the aim.  Each load step is followed by one
                    // step a multiplier bit.
                    SLOPE: begin
                        slope_step <= slope_step + 6'd1;
                        case (slope_step)
                            6'd0: begin
                                sum        <= '0;
                                addend     <= 35'(span);
                                multiplier <= delta;
                            end
                            6'd13: begin
                                addend     <= error[13] ? -(35'sd2 * 35'(bend)) : 35'sd2 * 35'(bend);
                                multiplier <= error_size;
                            end
                            6'd26: begin
                                local_positive <= sum > 0;
                                slope          <= 27'(sum);
                                sum            <= '0;
                                addend         <= 35'sd2 * 35'(delta);
                                multiplier     <= delta;
                            end
                            6'd39: begin
                                slope      <= chosen_slope;
                                sum        <= '0;
                                addend     <= 35'(chosen_slope);
                                multiplier <= 12'(CODE_FINS);
                            end
                            6'd42: begin
                                slope_step3 <= 29'(sum);
                                sum         <= '0;
                                addend      <= 35'(slope);
                                multiplier  <= 12'(BASE_FINS);
                            end
                            6'd48: begin
                                addend     <= -(35'sd2 * 35'(CODE_FINS) * 35'(GAIN_TARGET));
                                multiplier <= delta;
                            end
                            SLOPE_LAST: begin
                                addend        <= 35'(slope_step3);
                                code          <= 4'd0;
                                best_distance <= '1;
                                phase         <= SCAN;
                            end
                            default: begin
                                if (multiplier[0]) begin
                                    sum <= sum + addend;
                                end
                                addend     <= addend <<< 1;
                                multiplier <= multiplier >> 1;
                            end
                        endcase
                    end

                    // first code of least distance
                    SCAN: begin
                        if (distance < best_distance) begin
                            best_distance <= distance;
                            pump_code     <= code;
                        end
                        sum <= sum + addend;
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
                            phase      <= IDLE;
                            calibrated <= 1'b1;
                            done       <= 1'b1;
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
