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

    // Steps: 0 band 4, 1 two bands, 2 one band, 3 lower neighbour,
    // 4 upper neighbour, 5 settle on the nearest
    logic [1:0]  phase;
    logic [2:0]  step;
    logic [6:0]  settle;
    logic [2:0]  centre;
    logic [2:0]  best;
    logic [11:0] best_error;

    logic [11:0] error;
    logic        below;
    logic        beyond;

    assign below  = count < TARGET;
    assign error  = below ? TARGET - count : count - TARGET;
    assign beyond = missing
                  || (band == 3'd7 && count < PULL_LOW)
                  || (band == 3'd0 && count > PULL_HIGH);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= IDLE;
            step         <= '0;
            settle       <= '0;
            band         <= START;
            centre       <= START;
            best         <= START;
            best_error   <= '0;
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

                    SETTLE: begin
                        if (settle == '0) begin
                            if (step == 3'd5) begin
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

                                    // neighbours of the last step
                                    3'd2: begin
                                        centre     <= band;
                                        best       <= band;
                                        best_error <= error;
                                        band       <= band - 3'd1;
                                        step       <= 3'd3;
                                    end
                                    3'd3: begin
                                        if (centre != 3'd7) begin
                                            if (error < best_error) begin
                                                best       <= band;
                                                best_error <= error;
                                            end
                                            band <= centre + 3'd1;
                                            step <= 3'd4;
                                        end else if (error < best_error) begin
                                            phase <= IDLE;
                                            done  <= 1'b1;
                                        end else begin
                                            band <= best;
                                            step <= 3'd5;
                                        end
                                    end

                                    // nearest of the three
                                    default: begin
                                        if (error < best_error) begin
                                            phase <= IDLE;
                                            done  <= 1'b1;
                                        end else begin
                                            band <= best;
                                            step <= 3'd5;
                                        end
                                    end

                                endcase
                            end
                        end
                    end

                    default: phase <= IDLE;

                endcase
            end
        end
    end

endmodule
