// ======================================================================
// reset_synchronizer.sv : asynchronous assert, synchronous release
// ======================================================================

module reset_synchronizer (
    input  logic clk,
    input  logic reset_n,
    output logic reset_sync_n
);

    logic stage;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stage        <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            stage        <= 1'b1;
            reset_sync_n <= stage;
        end
    end

endmodule
