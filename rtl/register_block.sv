// ======================================================================
// register_block.sv : bus registers of the synthesizer controller
// ======================================================================

module register_block (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        bus_select,
    input  logic        bus_enable,
    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    output logic        bus_ready,
    output logic        bus_error,

    output logic        enable,
    output logic        auto_calibrate,
    output logic        relock,
    output logic        band_override,
    output logic        pump_override,
    output logic        restart,
    output logic [4:0]  divide,
    output logic [2:0]  band_value,
    output logic [3:0]  pump_value,
    output logic        monitor_single,
    output logic        monitor_continuous,

    input  logic [2:0]  band_in_use,
    input  logic [3:0]  pump_in_use,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        calibration_failed,
    input  logic        no_clock,
    input  logic        busy,
    input  logic [2:0]  state,
    input  logic        monitor_served,
    input  logic        monitor_update,
    input  logic [11:0] monitor_count
);

    // ------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------

    localparam logic [2:0] CONTROL         = 3'h0;
    localparam logic [2:0] DIVIDE          = 3'h1;
    localparam logic [2:0] BAND            = 3'h2;
    localparam logic [2:0] PUMP            = 3'h3;
    localparam logic [2:0] STATUS          = 3'h4;
    localparam logic [2:0] MONITOR         = 3'h5;
    localparam logic [2:0] MONITOR_CONTROL = 3'h6;

    localparam logic [4:0] DIVIDE_MIN   = 5'd16;
    localparam logic [4:0] DIVIDE_MAX   = 5'd28;
    localparam logic [4:0] DIVIDE_RESET = 5'd28;

    logic        access;
    logic        writing;
    logic        bad_address;
    logic        bad_divide;
    logic        bad_value;
    logic        read_only;
    logic        refused;
    logic        loss_of_lock;
    logic        monitor_valid;
    logic [11:0] monitor_value;

    assign access      = bus_select && bus_enable;
    assign writing     = access && bus_write;
    assign bad_address = bus_address > MONITOR_CONTROL;
    assign bad_divide  = bus_address == DIVIDE
                      && (bus_write_data > 16'(DIVIDE_MAX) || bus_write_data < 16'(DIVIDE_MIN));

    assign bad_value   = (bus_address == BAND && bus_write_data > 16'd7)
                      || (bus_address == PUMP && bus_write_data > 16'd15);
    assign read_only   = bus_address == MONITOR;
    assign refused     = bad_address || (bus_write && (bad_divide || bad_value || read_only));

    assign bus_ready = 1'b1;
    assign bus_error = access && refused;

    // ------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable             <= 1'b0;
            auto_calibrate     <= 1'b1;
            relock             <= 1'b1;
            band_override      <= 1'b0;
            pump_override      <= 1'b0;
            restart            <= 1'b0;
            divide             <= DIVIDE_RESET;
            band_value         <= 3'd4;
            pump_value         <= 4'd8;
            monitor_single     <= 1'b0;
            monitor_continuous <= 1'b0;
            loss_of_lock       <= 1'b0;
            monitor_valid      <= 1'b0;
            monitor_value      <= '0;
        end else begin
            restart <= 1'b0;

            // monitor results
            if (monitor_served) begin
                monitor_single <= 1'b0;
            end
            if (monitor_update) begin
                monitor_value <= monitor_count;
                monitor_valid <= 1'b1;
            end

            if (writing && !refused) begin
                case (bus_address)
                    CONTROL: begin
                        enable         <= bus_write_data[0];
                        auto_calibrate <= bus_write_data[1];
                        relock         <= bus_write_data[2];
                        band_override  <= bus_write_data[3];
                        pump_override  <= bus_write_data[4];
                        restart        <= bus_write_data[5];
                    end
                    DIVIDE: begin
                        divide  <= bus_write_data[4:0];
                        restart <= 1'b1;
                    end
                    BAND:    band_value <= bus_write_data[2:0];
                    PUMP:    pump_value <= bus_write_data[3:0];
                    STATUS: begin
                        if (bus_write_data[1]) begin
                            loss_of_lock <= 1'b0;
                        end
                    end
                    MONITOR_CONTROL: begin
                        if (bus_write_data[0]) begin
                            monitor_single <= 1'b1;
                            monitor_valid  <= 1'b0;
                        end
                        monitor_continuous <= bus_write_data[1];
                    end
                    default: ;
                endcase
            end

            // a loss of lock in the cycle of its clear stays set
            if (lock_lost) begin
                loss_of_lock <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------

    always_comb begin
        bus_read_data = '0;
        if (access && !bus_write) begin
            case (bus_address)
                CONTROL:         bus_read_data[4:0]  = {pump_override, band_override, relock, auto_calibrate, enable};
                DIVIDE:          bus_read_data[4:0]  = divide;
                BAND:            bus_read_data[2:0]  = band_in_use;
                PUMP:            bus_read_data[3:0]  = pump_in_use;
                STATUS: begin
                    bus_read_data[4:0]  = {busy, no_clock, calibration_failed, loss_of_lock, locked};
                    bus_read_data[10:8] = state;
                end
                MONITOR: begin
                    bus_read_data[11:0] = monitor_value;
                    bus_read_data[15]   = monitor_valid;
                end
                MONITOR_CONTROL: bus_read_data[1:0]  = {monitor_continuous, monitor_single};
                default: ;
            endcase
        end
    end

endmodule
