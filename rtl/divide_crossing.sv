// ======================================================================
// divide_crossing.sv : P and S held on clk_div
// ======================================================================

module divide_crossing #(
    parameter logic [4:0] RESET_VALUE = 5'd28
) (
    input  logic       clk_ref,
    input  logic       reset_ref_n,
    input  logic [4:0] divide,

    input  logic       clk_div,
    input  logic       reset_div_n,
    output logic [2:0] p,
    output logic [1:0] s
);

    // The counters take P and S at the load edge, where fb rises, and in
    // lock clk_ref rises there too.  So the code crosses by handshake and
    // is held on the falling edge of clk_div, a prescaler period after
    // the load edge: sent never changes while a toggle is unanswered, and
    // no load edge sees old and new bits together.

    logic [4:0] sent;
    logic       sent_toggle;
    logic       sent_seen;
    logic       answer_toggle;
    logic       answer_seen;
    logic [4:0] held;

    // ------------------------------------------------------------------
    // clk_ref side
    // ------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            sent        <= RESET_VALUE;
            sent_toggle <= 1'b0;
        end else if (sent_toggle == answer_seen && divide != sent) begin
            sent        <= divide;
            sent_toggle <= !sent_toggle;
        end
    end

    bit_synchronizer answer_synchronizer (
        .clk      (clk_ref),
        .reset_n  (reset_ref_n),
        .data_in  (answer_toggle),
        .data_out (answer_seen)
    );

    // ------------------------------------------------------------------
    // clk_div side, falling edge
    // ------------------------------------------------------------------
    // The synchroniser runs on the falling edge as well, so that no path
    // within clk_div has only fb's high time.

    logic sent_stage;

    always_ff @(negedge clk_div or negedge reset_div_n) begin
        if (!reset_div_n) begin
            sent_stage    <= 1'b0;
            sent_seen     <= 1'b0;
            held          <= RESET_VALUE;
            answer_toggle <= 1'b0;
        end else begin
            sent_stage <= sent_toggle;
            sent_seen  <= sent_stage;
            if (sent_seen != answer_toggle) begin
                held          <= sent;
                answer_toggle <= sent_seen;
            end
        end
    end

    assign p = held[4:2];
    assign s = held[1:0];

endmodule
