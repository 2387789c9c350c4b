// ======================================================================
// frequency_monitor.sv : divider edge count over reference windows
// ======================================================================

module frequency_monitor (
    input  logic        clk_ref,
    input  logic        reset_ref_n,
    input  logic        clk_div,
    input  logic        reset_div_n,

    input  logic        clear,
    input  logic        start,
    input  logic        long_window,
    input  logic        continuous,

    output logic        busy,
    output logic        result,
    output logic        result_long,
    output logic [11:0] count,
    output logic        missing
);

    localparam logic [9:0] SHORT_LAST = 10'd255;
    localparam logic [9:0] LONG_LAST  = 10'd1023;
    localparam logic [5:0] ACK_LAST   = 6'd63;
    localparam logic [5:0] ACK_EARLY  = 6'd48;
    localparam logic [11:0] FULL      = 12'hfff;

    // ------------------------------------------------------------------
    // Window timer (clk_ref)
    // ------------------------------------------------------------------

    logic       request;
    logic       request_launch;
    logic       ack_ref;
    logic       active;
    logic       pending;
    logic       long_active;
    logic       opened;
    logic [9:0] remaining;
    logic [5:0] ack_wait;
    logic       echoed;

    logic        ack_div;
    logic [11:0] capture;

    assign busy   = active | pending;
    assign echoed = ack_ref == request;

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            request     <= 1'b0;
            active      <= 1'b0;
            pending     <= 1'b0;
            long_active <= 1'b0;
            opened      <= 1'b0;
            remaining   <= '0;
            ack_wait    <= '0;
            result      <= 1'b0;
            result_long <= 1'b0;
            count       <= '0;
            missing     <= 1'b0;
        end else begin
            result <= 1'b0;

            if (clear) begin
                active  <= 1'b0;
                pending <= 1'b0;
            end else begin

                // boundaries
                if (start && !busy) begin
                    request     <= ~request;
                    active      <= 1'b1;
                    long_active <= long_window;
                    remaining   <= long_window ? LONG_LAST : SHORT_LAST;
                end else if (active) begin
                    if (remaining == '0) begin
                        request  <= ~request;
                        opened   <= (ack_ref == request);
                        pending  <= 1'b1;
                        ack_wait <= ACK_LAST;
                        if (continuous) begin
                            remaining <= long_active ? LONG_LAST : SHORT_LAST;
                        end else begin
                            active <= 1'b0;
                        end
                    end else begin
                        remaining <= remaining - 10'd1;
                    end
                end

                // The count is taken 16 cycles after the window ends, or
                // later once the end boundary's echo is back, which at
                // clk_div below about 56 MHz takes longer.  Past 64 cycles
                // the clock counts as missing.
                if (pending) begin
                    if (ack_wait == '0 || (ack_wait <= ACK_EARLY && (echoed || !opened))) begin
                        pending     <= 1'b0;
                        result      <= 1'b1;
                        result_long <= long_active;
                        missing     <= !(opened && echoed);
                        count       <= (opened && echoed) ? capture : '0;
                    end else begin
                        ack_wait <= ack_wait - 6'd1;
                    end
                end
            end
        end
    end

    // Boundaries leave on the falling edge of clk_ref, so that in lock
    // they reach the clk_div synchroniser about 2 ns from any divider
    // edge and the count is exact.
    always_ff @(negedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            request_launch <= 1'b0;
        end else begin
            request_launch <= request;
        end
    end

    bit_synchronizer ack_synchronizer (
        .clk      (clk_ref),
        .reset_n  (reset_ref_n),
        .data_in  (ack_div),
        .data_out (ack_ref)
    );

    // ------------------------------------------------------------------
    // Edge counter (clk_div)
    // ------------------------------------------------------------------

    logic        request_div;
    logic [11:0] edges;

    bit_synchronizer request_synchronizer (
        .clk      (clk_div),
        .reset_n  (reset_div_n),
        .data_in  (request_launch),
        .data_out (request_div)
    );

    // The counter restarts at 1 because the edge that sees the boundary
    // is the first of the new window.
    always_ff @(posedge clk_div or negedge reset_div_n) begin
        if (!reset_div_n) begin
            ack_div <= 1'b0;
            capture <= '0;
            edges   <= '0;
        end else if (request_div != ack_div) begin
            ack_div <= request_div;
            capture <= edges;
            edges   <= 12'd1;
        end else if (edges != FULL) begin
            edges <= edges + 12'd1;
        end
    end

endmodule
