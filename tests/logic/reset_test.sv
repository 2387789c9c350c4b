// ======================================================================
// reset_test.sv : unknown output bits after each reset
// ======================================================================

`timescale 1ns / 1ps

module reset_test;

    localparam logic [2:0] CONTROL         = 3'h0;
    localparam logic [2:0] DIVIDE          = 3'h1;
    localparam logic [2:0] STATUS          = 3'h4;
    localparam logic [2:0] MONITOR         = 3'h5;
    localparam logic [2:0] MONITOR_CONTROL = 3'h6;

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
    integer reads = 0;
    logic   reference_running = 1'b0;
    logic   divider_running = 1'b0;

    pll_controller dut (.*);

    always #2 if (reference_running) clk_ref = ~clk_ref;

    // About 161 MHz, unrelated to clk_ref; it stops low.
    always #3.1 if (divider_running || clk_div) clk_div = ~clk_div;

    // ------------------------------------------------------------------
    // Output check and bus
    // ------------------------------------------------------------------

    logic [36:0] outputs;
    assign outputs = {bus_read_data, bus_ready, bus_error, band, icp, p, s, preset, enable, hold};

    task automatic check;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown = unknown + 1;
            end
        end
        checks = checks + 1;
    endtask

    // The outputs are checked in the access phase, where bus_read_data
    // carries the register.
    task automatic transfer(input logic write, input logic [2:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        bus_select     = 1'b1;
        bus_write      = write;
        bus_address    = address;
        bus_write_data = data;
        @(negedge clk_ref);
        bus_enable = 1'b1;
        #1 check();
        @(posedge clk_ref);
        #0.5;
        bus_select = 1'b0;
        bus_enable = 1'b0;
        bus_write  = 1'b0;
        check();
    endtask

    task automatic read(input logic [2:0] address);
        transfer(1'b0, address, 16'd0);
        reads = reads + 1;
    endtask

    task automatic read_every_address;
        for (int address = 0; address < 8; address++) begin
            read(3'(address));
        end
    endtask

    task automatic wait_checked(input integer cycles);
        repeat (cycles / 100) begin
            repeat (100) @(posedge clk_ref);
            check();
        end
    endtask

    // ------------------------------------------------------------------
    // Reset cases
    // ------------------------------------------------------------------

    // Every address after release, then a software window, then STATUS
    // and MONITOR.
    task automatic after_release;
        divider_running = 1'b1;
        read_every_address();
        transfer(1'b1, MONITOR_CONTROL, 16'h0001);
        wait_checked(1200);
        read(STATUS);
        read(MONITOR);
        read_every_address();
    endtask

    task automatic reset_again(input logic divider_first);
        @(posedge clk_ref) #1 reset_n = 1'b0;
        #0.5 check();
        divider_running = divider_first;
        repeat (10) @(posedge clk_ref);
        check();
        @(negedge clk_ref) reset_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        check();
        after_release();
    endtask

    task automatic calibrate;
        transfer(1'b1, DIVIDE, 16'd24);
        transfer(1'b1, CONTROL, 16'h0007);
        wait_checked(4000);
    endtask

    initial begin

        // power-on reset before any clock edge, divider started after release
        #1 reset_n = 1'b0;
        #1 check();
        reference_running = 1'b1;
        repeat (10) @(posedge clk_ref);
        check();
        @(negedge clk_ref) reset_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        check();
        after_release();
        calibrate();

        // mid-sequence resets, divider running through reset and then not
        reset_again(1'b1);
        calibrate();
        reset_again(1'b0);

        $display("reset_bits = %0d", $bits(outputs));
        $display("reset_checks = %0d", checks);
        $display("reset_reads = %0d", reads);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
