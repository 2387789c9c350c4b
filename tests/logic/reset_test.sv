// ======================================================================
// reset_test.sv : unknown output bits after reset, divider idle
// ======================================================================

`timescale 1ns / 1ps

module reset_test;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        reset_n = 1'b1;
    logic        bus_select = 1'b0;
    logic        bus_enable = 1'b0;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_address = 3'd0;
    logic [15:0] bus_write_data = 16'd0;

    logic [15:0] bus_read_data;
    logic        bus_ready;
    logic        bus_error;
    logic [2:0]  band;
    logic [3:0]  icp;
    logic [2:0]  p;
    logic [1:0]  s;
    logic [2:0]  preset;
    logic        enable;
    logic        hold;

    integer unknown = 0;
    integer checks = 0;
    logic running = 1'b0;

    pll_controller dut (.*);

    always #2 if (running) clk_ref = ~clk_ref;

    // ------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------

    task automatic check;
        logic [36:0] outputs;
        outputs = {bus_read_data, bus_ready, bus_error, band, icp, p, s, preset, enable, hold};
        for (int bit_index = 0; bit_index < 37; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown = unknown + 1;
            end
        end
        checks = checks + 1;
    endtask

    task automatic transfer(input logic [2:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        bus_select     = 1'b1;
        bus_write      = 1'b1;
        bus_address    = address;
        bus_write_data = data;
        @(negedge clk_ref);
        bus_enable = 1'b1;
        @(negedge clk_ref);
        bus_select = 1'b0;
        bus_enable = 1'b0;
        bus_write  = 1'b0;
        check();
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin

        // asynchronous assertion before any clock edge
        #1 reset_n = 1'b0;
        #1 check();

        // reference running, divider idle throughout
        running = 1'b1;
        repeat (10) @(posedge clk_ref);
        check();
        @(negedge clk_ref) reset_n = 1'b1;
        repeat (10) @(posedge clk_ref);
        check();

        // enable and calibrate with no divider edges
        transfer(3'h1, 16'd24);
        transfer(3'h0, 16'h0007);
        repeat (40) begin
            repeat (100) @(posedge clk_ref);
            check();
        end

        // reset again in mid-sequence
        @(posedge clk_ref) #1 reset_n = 1'b0;
        #0.5 check();
        repeat (4) @(posedge clk_ref);
        check();

        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
