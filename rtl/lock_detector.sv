// ======================================================================
// lock_detector.sv : lock and loss of lock on 256-cycle windows
// ======================================================================

module lock_detector (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,

    input  logic        result,
    input  logic [11:0] count,

    output logic        running,
    output logic        locked,
    output logic        lock_found,
    output logic        lock_lost,
    output logic        gave_up
);

    localparam logic [11:0] TARGET      = 12'd256;
    localparam logic [3:0]  WINDOW_LAST = 4'd8;
    localparam logic signed [13:0] LIMIT = 14'sd1;

    logic [3:0]         windows;
    logic               exact_before;
    logic signed [13:0] total;
    logic signed [13:0] drift;
    logic signed [13:0] sum;

    assign drift = $signed({2'b00, count}) - $signed({2'b00, TARGET});
    assign sum   = total + drift;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running      <= 1'b0;
            locked       <= 1'b0;
            windows      <= '0;
            exact_before <= 1'b0;
            total        <= '0;
            lock_found   <= 1'b0;
            lock_lost    <= 1'b0;
            gave_up      <= 1'b0;
        end else begin
            lock_found <= 1'b0;
            lock_lost  <= 1'b0;
            gave_up    <= 1'b0;

            if (clear) begin
                running <= 1'b0;
                locked  <= 1'b0;
            end else if (start) begin
                running      <= 1'b1;
                locked       <= 1'b0;
                windows      <= '0;
                exact_before <= 1'b0;
            end else if (running && result) begin

                // acquisition: two exact windows in a row, at most eight
                if (!locked) begin
                    exact_before <= (count == TARGET);
                    windows      <= windows + 4'd1;
                    if (count == TARGET && exact_before) begin
                        locked     <= 1'b1;
                        lock_found <= 1'b1;
                        total      <= '0;
                    end else if (windows + 4'd1 == WINDOW_LAST) begin
                        running <= 1'b0;
                        gave_up <= 1'b1;
                    end

                // tracking: running sum of count - 256 over back-to-back windows
                end else if (sum >= LIMIT || sum <= -LIMIT) begin
                    locked       <= 1'b0;
                    lock_lost    <= 1'b1;
                    windows      <= '0;
                    exact_before <= 1'b0;
                end else begin
                    total <= sum;
                end
            end
        end
    end

endmodule
