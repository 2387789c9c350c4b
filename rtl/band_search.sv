// ======================================================================
// band_search.sv : oscillator band search on 256-cycle windows
// ======================================================================

module band_search (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,

    input  logic        result,
    input  logic [11:0] count,
    input  logic        missing,

    output logic        window_start,
    output logic [2:0]  band,
    output logic        done,
    output logic        failed
);

    // The count target stands 5% above the 256-cycle window (269 =
    // 256 x 1.05, rounded): the band kept is the one whose mid-window
    // frequency lies nearest 1.05 x N x fref, which puts the lock point
    // near the log middle of the band's control window and leaves room
    // for the temperature drift either way.  The pull limits stay at
    // 256 -+ 32, the counts of a band too slow or too fast at mid-window.
    localparam logic [11:0] TARGET    = 12'd269;
    localparam logic [11:0] PULL_LOW  = 12'd224;
    localparam logic [11:0] PULL_HIGH = 12'd288;
    localparam logic [6:0]  WAIT_LAST = 7'd63;
    localparam logic [2:0]  START     = 3'd4;

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;
    localparam logic [1:0] RETURN  = 2'd3;

    // Steps: 0 band 4, 1 two bands, 2 one band (the centre), 3 band 0
    logic [1:0]  phase;
    logic [2:0]  step;
    logic [6:0]  settle;

    logic [11:0] error;
    logic        below;
    logic        beyond;

    assign below  = count < TARGET;
    assign error  = below ? TARGET - count : count - TARGET;
    assign beyond = missing
                  || (band == 3'd7 && count < PULL_LOW)
                  || (band == 3'd0 && count > PULL_HIGH);

    // Errors of the binary steps
    // Band 0 is measured only below a centre of band 1, where band 4 is
    // no candidate, so start_error then takes the centre's error.
    logic        first_up;
    logic        second_up;
    logic [11:0] start_error;
    logic [11:0] step_error;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first_up    <= 1'b0;
            second_up   <= 1'b0;
            start_error <= '0;
            step_error  <= '0;
        end else if (phase == MEASURE && result) begin
            if (step == 3'd0) begin
                first_up    <= below;
                start_error <= error;
            end
            if (step == 3'd1) begin
                second_up  <= below;
                step_error <= error;
            end
            if (step == 3'd2) begin
                start_error <= error;
            end
        end
    end

    // Nearest of the centre and its neighbours
    // Every neighbour but band 0 has a stored error, which stands in for
    // a second window in that band.
    logic [2:0]  lower_band;
    logic [11:0] lower_error;
    logic [11:0] centre_error;
    logic [11:0] upper_error;
    logic [11:0] near_error;
    logic        lower_wins;
    logic        upper_wins;
    logic [2:0]  nearest;
    logic        lower_unknown;

    assign lower_unknown = !first_up && !second_up;
    assign lower_band    = step == 3'd3 ? band : band - 3'd1;
    assign centre_error  = step == 3'd3 ? start_error : error;
    assign lower_error   = step == 3'd3 ? error : second_up ? step_error : start_error;
    assign upper_error   = second_up ? start_error : step_error;
    assign lower_wins    = lower_error < centre_error;
    assign near_error    = lower_wins ? lower_error : centre_error;
    assign upper_wins    = lower_band != 3'd6 && upper_error < near_error;
    assign nearest       = lower_band + (upper_wins ? 3'd2 : lower_wins ? 3'd0 : 3'd1);

    // Sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= IDLE;
            step         <= '0;
            settle       <= '0;
            band         <= START;
            window_start <= 1'b0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;
            failed       <= 1'b0;

            if (clear) begin
                phase <= IDLE;
                band  <= START;
            end else begin
                case (phase)

                    IDLE: begin
                        if (start) begin
                            band         <= START;
                            step         <= 3'd0;
                            phase        <= MEASURE;
                            window_start <= 1'b1;
                        end
                    end

                    SETTLE, RETURN: begin
                        if (settle == '0) begin
                            if (phase == RETURN) begin
                                phase <= IDLE;
                                done  <= 1'b1;
                            end else begin
                                phase        <= MEASURE;
                                window_start <= 1'b1;
                            end
                        end else begin
                            settle <= settle - 7'd1;
                        end
                    end

                    MEASURE: begin
                        if (result) begin
                            if (beyond) begin
                                phase  <= IDLE;
                                band   <= START;
                                failed <= 1'b1;
                            end else begin
                                settle <= WAIT_LAST;
                                phase  <= SETTLE;
                                case (step)

                                    // binary steps
                                    3'd0: begin
                                        band <= below ? band + 3'd2 : band - 3'd2;
                                        step <= 3'd1;
                                    end
                                    3'd1: begin
                                        band <= below ? band + 3'd1 : band - 3'd1;
                                        step <= 3'd2;
                                    end

                                    // band 0, or the nearest of the three
                                    default: begin
                                        if (step == 3'd2 && lower_unknown) begin
                                            band <= band - 3'd1;
                                            step <= 3'd3;
                                        end else if (nearest == band) begin
                                            phase <= IDLE;
                                            done  <= 1'b1;
                                        end else begin
                                            band  <= nearest;
                                            phase <= RETURN;
                                        end
                                    end

                                endcase
                            end
                        end
                    end

                endcase
            end
        end
    end

endmodule
