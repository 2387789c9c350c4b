// ======================================================================
// pll_controller.sv : synthesizer controller top level
// ======================================================================

module pll_controller (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        reset_n,

    input  logic        bus_select,
    input  logic        bus_enable,
    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    output logic        bus_ready,
    output logic        bus_error,

    output logic [2:0]  band,
    output logic [3:0]  icp,
    output logic [2:0]  p,
    output logic [1:0]  s,
    output logic [2:0]  preset,
    output logic        enable,
    output logic        hold
);

    localparam logic [2:0] OFF    = 3'd0;
    localparam logic [2:0] GAIN   = 3'd4;
    localparam logic [2:0] LOCKED = 3'd7;

    // ------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------

    logic reset_ref_n;
    logic reset_div_n;

    reset_synchronizer ref_reset (
        .clk          (clk_ref),
        .reset_n      (reset_n),
        .reset_sync_n (reset_ref_n)
    );

    reset_synchronizer div_reset (
        .clk          (clk_div),
        .reset_n      (reset_n),
        .reset_sync_n (reset_div_n)
    );

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    logic        cfg_enable;
    logic        auto_calibrate;
    logic        relock;
    logic        band_override;
    logic        pump_override;
    logic        restart;
    logic [4:0]  divide;
    logic [2:0]  band_value;
    logic [3:0]  pump_value;
    logic        monitor_single;
    logic        monitor_continuous;

    logic [2:0]  state;
    logic        clear;
    logic        search_start;
    logic        gain_start;
    logic        lock_start;
    logic        calibration_failed;
    logic        parked;
    logic        busy;

    logic        search_window;
    logic [2:0]  search_band;
    logic        search_done;
    logic        search_failed;

    logic        gain_window;
    logic [3:0]  pump_code;
    logic        gain_done;
    logic        gain_failed;

    logic        lock_running;
    logic        locked;
    logic        lock_found;
    logic        lock_lost;
    logic        gave_up;

    logic        monitor_busy;
    logic        result;
    logic        result_long;
    logic [11:0] count;
    logic        missing;
    logic        no_clock;
    logic        monitor_update;
    logic [11:0] monitor_count;
    logic        monitor_served;
    logic        user_turn;
    logic        user_start;
    logic        user_window;

    register_block registers (
        .clk                (clk_ref),
        .reset_n            (reset_ref_n),
        .bus_select         (bus_select),
        .bus_enable         (bus_enable),
        .bus_write          (bus_write),
        .bus_address        (bus_address),
        .bus_write_data     (bus_write_data),
        .bus_read_data      (bus_read_data),
        .bus_ready          (bus_ready),
        .bus_error          (bus_error),
        .enable             (cfg_enable),
        .auto_calibrate     (auto_calibrate),
        .relock             (relock),
        .band_override      (band_override),
        .pump_override      (pump_override),
        .restart            (restart),
        .divide             (divide),
        .band_value         (band_value),
        .pump_value         (pump_value),
        .monitor_single     (monitor_single),
        .monitor_continuous (monitor_continuous),
        .band_in_use        (band),
        .pump_in_use        (icp),
        .locked             (locked),
        .lock_lost          (lock_lost),
        .calibration_failed (calibration_failed),
        .no_clock           (no_clock),
        .busy               (busy),
        .state              (state),
        .monitor_served     (monitor_served),
        .monitor_update     (monitor_update),
        .monitor_count      (monitor_count)
    );

    // ------------------------------------------------------------------
    // Sequence and calibration
    // ------------------------------------------------------------------

    sequencer control (
        .clk                (clk_ref),
        .reset_n            (reset_ref_n),
        .enable             (cfg_enable),
        .auto_calibrate     (auto_calibrate),
        .relock             (relock),
        .band_override      (band_override),
        .pump_override      (pump_override),
        .restart            (restart),
        .search_done        (search_done),
        .search_failed      (search_failed),
        .gain_done          (gain_done),
        .gain_failed        (gain_failed),
        .lock_found         (lock_found),
        .lock_lost          (lock_lost),
        .gave_up            (gave_up),
        .monitor_busy       (monitor_busy),
        .state              (state),
        .clear              (clear),
        .search_start       (search_start),
        .gain_start         (gain_start),
        .lock_start         (lock_start),
        .calibration_failed (calibration_failed),
        .parked             (parked),
        .busy               (busy),
        .power              (enable),
        .hold               (hold)
    );

    band_search search (
        .clk          (clk_ref),
        .reset_n      (reset_ref_n),
        .clear        (clear),
        .start        (search_start),
        .result       (result),
        .count        (count),
        .missing      (missing),
        .window_start (search_window),
        .band         (search_band),
        .done         (search_done),
        .failed       (search_failed)
    );

    pump_calibration gain (
        .clk           (clk_ref),
        .reset_n       (reset_ref_n),
        .clear         (clear),
        .start         (gain_start),
        .result        (result),
        .count         (count),
        .missing       (missing),
        .override      (pump_override),
        .override_code (pump_value),
        .window_start  (gain_window),
        .preset        (preset),
        .pump_code     (pump_code),
        .done          (gain_done),
        .failed        (gain_failed)
    );

    lock_detector lock (
        .clk        (clk_ref),
        .reset_n    (reset_ref_n),
        .clear      (clear),
        .start      (lock_start),
        .result     (result),
        .count      (count),
        .running    (lock_running),
        .locked     (locked),
        .lock_found (lock_found),
        .lock_lost  (lock_lost),
        .gave_up    (gave_up)
    );

    // ------------------------------------------------------------------
    // Frequency monitor
    // ------------------------------------------------------------------

    // Software measurements take the monitor only while the sequencer
    // leaves it free.  A single request stays set until its count is in
    // MONITOR, so a window cut short by clear runs again once the monitor
    // is free, and in LOCKED the next sum of four lock windows answers it.
    assign user_turn  = parked || state == OFF;
    assign user_start = user_turn && (monitor_single || monitor_continuous) && !monitor_busy && !user_window;

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            user_window <= 1'b0;
        end else if (clear) begin
            user_window <= 1'b0;
        end else if (user_start) begin
            user_window <= 1'b1;
        end else if (monitor_served && !monitor_busy) begin
            user_window <= 1'b0;
        end
    end

    frequency_monitor monitor (
        .clk_ref     (clk_ref),
        .reset_ref_n (reset_ref_n),
        .clk_div     (clk_div),
        .reset_div_n (reset_div_n),
        .clear       (clear),
        .start       (search_window || gain_window || lock_start || user_start),
        .long_window (state == GAIN || user_turn),
        .continuous  (lock_running || (user_turn && monitor_continuous)),
        .busy        (monitor_busy),
        .result      (result),
        .result_long (result_long),
        .count       (count),
        .missing     (missing)
    );

    // In lock the MONITOR register reads four back-to-back short windows.
    logic [1:0]  quarter;
    logic [13:0] total;
    logic [13:0] next_total;

    assign next_total = total + 14'(count);

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            no_clock       <= 1'b0;
            quarter        <= '0;
            total          <= '0;
            monitor_update <= 1'b0;
            monitor_served <= 1'b0;
            monitor_count  <= '0;
        end else begin
            monitor_update <= 1'b0;
            monitor_served <= 1'b0;
            if (result) begin
                no_clock <= missing;
            end

            if (state != LOCKED) begin
                quarter <= '0;
                total   <= '0;
                if (result && result_long) begin
                    monitor_update <= 1'b1;
                    monitor_served <= user_window;
                    monitor_count  <= count;
                end
            end else if (result) begin
                quarter <= quarter + 2'd1;
                if (quarter == 2'd3) begin
                    total          <= '0;
                    monitor_update <= 1'b1;
                    monitor_served <= 1'b1;
                    monitor_count  <= (next_total > 14'd4095) ? 12'hfff : next_total[11:0];
                end else begin
                    total <= next_total;
                end
            end
        end
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    assign band = band_override ? band_value : search_band;
    assign icp  = pump_override ? pump_value : pump_code;

    divide_crossing codes (
        .clk_ref     (clk_ref),
        .reset_ref_n (reset_ref_n),
        .divide      (divide),
        .clk_div     (clk_div),
        .reset_div_n (reset_div_n),
        .p           (p),
        .s           (s)
    );

endmodule
