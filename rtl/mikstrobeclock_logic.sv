// ==============================================================================
// mikstrobeclock_logic.sv  Loop logic top on ref_clk
// ==============================================================================
`timescale 1ns/1ps

module mikstrobeclock_logic #(
    parameter int          GAIN_WIDTH         = 22,
    // Register reset values (the product calibrates itself from reset)
    parameter logic        OVERRIDE_RESET     = 1'b0,
    parameter logic        SKIP_CAPTURE_RESET = 1'b0,
    parameter logic [1:0]  NSEL_RESET         = 2'd2,
    parameter logic [4:0]  BAND_RESET         = 5'd16,
    parameter logic [23:0] CODE_RESET         = {10'd512, 14'd0},
    parameter logic [21:0] KP_ACQ_RESET       = 22'd1400342,
    parameter logic [21:0] KP_TRACK_RESET     = 22'd2801,
    parameter logic [21:0] KI_TRACK_RESET     = 22'd21,
    parameter logic [23:0] TRACK_GAIN_RESET   = 24'd21475,
    parameter logic [23:0] ACQ_GAIN_RESET     = 24'd10737418,
    parameter logic [7:0]  DWELL_RESET        = 8'd16,
    parameter logic [2:0]  KI_TAPER_RESET     = 3'd3,
    parameter logic [8:0]  LOCK_WINDOW_RESET  = 9'd64,
    parameter logic [8:0]  LOCK_RUN_RESET     = 9'd48,
    parameter logic [7:0]  LOCK_CHANGES_RESET = 8'd6,
    parameter logic [12:0] LOSS_RUN_RESET     = 13'd6000,
    parameter logic [15:0] SETTLE_RESET       = 16'd512,
    // Bias-ready synchroniser after reset (1 only where the bias is known to run)
    parameter logic        READY_RESET        = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        div_clk,
    input  logic        bias_ready,

    input  logic [4:0]  reg_address,
    input  logic        reg_write,
    input  logic [23:0] reg_write_data,
    output logic [23:0] reg_read_data,

    output logic [9:0]  code,
    output logic [30:0] unary,
    output logic [4:0]  binary,
    output logic [4:0]  band,
    output logic [1:0]  nsel,
    output logic        lock,
    output logic        loss,
    output logic [3:0]  gear,
    output logic        tracking,
    output logic        cal_failed
);

    localparam logic [2:0]  CAL          = 3'd2;
    localparam logic [2:0]  PRESET       = 3'd3;
    localparam logic [2:0]  RUN          = 3'd4;
    localparam logic [2:0]  FAILED       = 3'd5;
    localparam logic [23:0] MID_CODE     = {10'd512, 14'd0};

    logic                  override;
    logic                  skip_capture;
    logic                  override_active;
    logic                  cal_alternate;
    logic                  restart;
    logic [4:0]            band_override;
    logic [23:0]           code_override;
    logic [GAIN_WIDTH-1:0] kp_acq_override;
    logic [GAIN_WIDTH-1:0] kp_track_override;
    logic [GAIN_WIDTH-1:0] ki_track_override;
    logic [23:0]           track_gain;
    logic [23:0]           acquisition_gain;
    logic [7:0]            dwell;
    logic [2:0]            ki_taper;
    logic [8:0]            lock_window;
    logic [8:0]            lock_run;
    logic [7:0]            lock_changes;
    logic [12:0]           loss_run;
    logic [15:0]           settle_cycles;

    logic [2:0]            state;
    logic                  load;
    logic                  clear;
    logic                  search_start;
    logic                  cal_start;
    logic                  loss_event;
    logic                  count_error;
    logic                  loss_flag;
    logic                  loss_seen;

    logic                  search_done;
    logic                  search_count_start;
    logic [4:0]            search_band;

    logic                  cal_done;
    logic                  cal_count_start;
    logic                  cal_result_failed;
    logic [9:0]            cal_code;
    logic [23:0]           measured_gain;
    logic [GAIN_WIDTH-1:0] cal_kp_acq;
    logic [GAIN_WIDTH-1:0] cal_kp_track;
    logic [GAIN_WIDTH-1:0] cal_ki_track;
    logic [23:0]           cal_preset;

    logic                  count_start;
    logic                  track_count_start;
    logic                  count_done;
    logic [3:0]            cycle_edges;
    logic [13:0]           window_count;
    logic [23:0]           slope_sum;

    logic [GAIN_WIDTH-1:0] kp_acq;
    logic [GAIN_WIDTH-1:0] kp_track;
    logic [GAIN_WIDTH-1:0] ki_track;
    logic [23:0]           integrator_preset;

    // ------------------------------------------------------------------------
    // Registers and sequence
    // ------------------------------------------------------------------------
    regs #(
        .GAIN_WIDTH         (GAIN_WIDTH),
        .OVERRIDE_RESET     (OVERRIDE_RESET),
        .SKIP_CAPTURE_RESET (SKIP_CAPTURE_RESET),
        .NSEL_RESET         (NSEL_RESET),
        .BAND_RESET         (BAND_RESET),
        .CODE_RESET         (CODE_RESET),
        .KP_ACQ_RESET       (KP_ACQ_RESET),
        .KP_TRACK_RESET     (KP_TRACK_RESET),
        .KI_TRACK_RESET     (KI_TRACK_RESET),
        .TRACK_GAIN_RESET   (TRACK_GAIN_RESET),
        .ACQ_GAIN_RESET     (ACQ_GAIN_RESET),
        .DWELL_RESET        (DWELL_RESET),
        .KI_TAPER_RESET     (KI_TAPER_RESET),
        .LOCK_WINDOW_RESET  (LOCK_WINDOW_RESET),
        .LOCK_RUN_RESET     (LOCK_RUN_RESET),
        .LOCK_CHANGES_RESET (LOCK_CHANGES_RESET),
        .LOSS_RUN_RESET     (LOSS_RUN_RESET),
        .SETTLE_RESET       (SETTLE_RESET)
    ) registers (
        .clk                (ref_clk),
        .rst_n              (rst_n),
        .address            (reg_address),
        .write              (reg_write),
        .write_data         (reg_write_data),
        .read_data          (reg_read_data),
        .override           (override),
        .skip_capture       (skip_capture),
        .nsel               (nsel),
        .restart            (restart),
        .band_override      (band_override),
        .code_override      (code_override),
        .kp_acq_override    (kp_acq_override),
        .kp_track_override  (kp_track_override),
        .ki_track_override  (ki_track_override),
        .track_gain         (track_gain),
        .acquisition_gain   (acquisition_gain),
        .dwell              (dwell),
        .ki_taper           (ki_taper),
        .lock_window        (lock_window),
        .lock_run           (lock_run),
        .lock_changes       (lock_changes),
        .loss_run           (loss_run),
        .settle_cycles      (settle_cycles),
        .lock               (lock),
        .loss_event         (loss_event),
        .loss_seen          (loss_seen),
        .cal_failed         (cal_failed),
        .cal_alternate      (cal_alternate),
        .tracking           (tracking),
        .state              (state),
        .gear               (gear),
        .band               (band),
        .measured_gain      (measured_gain),
        .kp_acq             (cal_kp_acq),
        .kp_track           (cal_kp_track),
        .ki_track           (cal_ki_track),
        .integrator_preset  (cal_preset),
        .window_count       (window_count)
    );

    sequencer #(
        .OVERRIDE_RESET  (OVERRIDE_RESET),
        .READY_RESET     (READY_RESET)
    ) control (
        .clk             (ref_clk),
        .rst_n           (rst_n),
        .bias_ready      (bias_ready),
        .override        (override),
        .restart         (restart),
        .settle_cycles   (settle_cycles),
        .search_done     (search_done),
        .cal_done        (cal_done),
        .cal_failed      (cal_result_failed),
        .loss_event      (loss_event),
        .state           (state),
        .override_active (override_active),
        .load            (load),
        .clear           (clear),
        .search_start    (search_start),
        .cal_start       (cal_start)
    );

    // The loss output holds from a loss event until STATUS is written,
    // through the relock that the event starts.
    assign cal_failed = state == FAILED;
    assign loss       = loss_flag || loss_seen;

    // ------------------------------------------------------------------------
    // Frequency counter, band search and gain calibration
    // ------------------------------------------------------------------------
    // In tracking the counter runs back-to-back windows of 256 cycles from the
    // first tracking edge, and slip adds up each window's count less 256. In
    // lock the phase stays within a divider period, so slip stays within one
    // edge of zero however long the loop tracks; a slip of two edges is a
    // loss. A frequency step too small to move one window by two edges (0.3 %
    // moves it 0.77) still slips a period every few hundred cycles.
    logic                  tracking_last;
    logic                  tracking_start;
    logic signed [3:0]     slip;
    logic signed [15:0]    slip_next;

    assign tracking_start    = state == RUN && tracking && !tracking_last;
    assign track_count_start = tracking_start;
    assign count_start       = search_count_start || cal_count_start || track_count_start;
    assign slip_next         = 16'(signed'({2'b00, window_count})) - 16'sd256 + 16'(slip);
    assign count_error       = state == RUN && tracking && count_done && (slip_next >= 2 || slip_next <= -2);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking_last <= 1'b0;
            slip          <= '0;
        end else begin
            tracking_last <= state == RUN && tracking;
            if (load || tracking_start)
                slip <= '0;
            else if (count_done && state == RUN && tracking)
                slip <= (slip_next >= 2) ? 4'sd2 : (slip_next <= -2) ? -4'sd2 : 4'(slip_next);
        end
    end

    freq_counter counter (
        .div_clk       (div_clk),
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .start         (count_start),
        .log2_cycles   (state == CAL ? 4'd11 : 4'd8),
        .repeat_window (state == RUN),
        .done          (count_done),
        .cycle_edges   (cycle_edges),
        .count         (window_count),
        .slope_sum     (slope_sum)
    );

    band_search search (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .clear       (clear),
        .start       (search_start),
        .count_done  (count_done),
        .count       (window_count),
        .count_start (search_count_start),
        .done        (search_done),
        .band        (search_band)
    );

    gain_cal #(
        .GAIN_WIDTH (GAIN_WIDTH)
    ) calibration (
        .clk               (ref_clk),
        .rst_n             (rst_n),
        .clear             (clear),
        .start             (cal_start),
        .track_gain        (track_gain),
        .acquisition_gain  (acquisition_gain),
        .count_done        (count_done),
        .count             (window_count),
        .slope_sum         (slope_sum),
        .count_start       (cal_count_start),
        .code              (cal_code),
        .done              (cal_done),
        .failed            (cal_result_failed),
        .alternate         (cal_alternate),
        .measured_gain     (measured_gain),
        .kp_acq            (cal_kp_acq),
        .kp_track          (cal_kp_track),
        .ki_track          (cal_ki_track),
        .integrator_preset (cal_preset)
    );

    // ------------------------------------------------------------------------
    // Settings held while the loop is open
    // ------------------------------------------------------------------------
    assign band = override_active ? band_override : search_band;

    always_comb begin
        if (override_active)
            integrator_preset = code_override;
        else if (state == CAL)
            integrator_preset = {cal_code, 14'd0};
        else if (state == PRESET || state == RUN)
            integrator_preset = cal_preset;
        else
            integrator_preset = MID_CODE;
    end

    assign kp_acq   = override_active ? kp_acq_override   : cal_kp_acq;
    assign kp_track = override_active ? kp_track_override : cal_kp_track;
    assign ki_track = override_active ? ki_track_override : cal_ki_track;

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------
    loop_core #(
        .GAIN_WIDTH (GAIN_WIDTH),
        .CODE_RESET (CODE_RESET[23:14])
    ) loop (
        .clk               (ref_clk),
        .rst_n             (rst_n),
        .load              (load),
        .early             (early),
        .edges             (cycle_edges),
        .capture           (!skip_capture),
        .count_error       (count_error),
        .integrator_preset (integrator_preset),
        .kp_acq            (kp_acq),
        .kp_track          (kp_track),
        .ki_track          (ki_track),
        .dwell             (dwell),
        .ki_taper          (ki_taper),
        .lock_window       (lock_window),
        .lock_run          (lock_run),
        .lock_changes      (lock_changes),
        .loss_run          (loss_run),
        .code              (code),
        .unary             (unary),
        .binary            (binary),
        .lock              (lock),
        .loss              (loss_flag),
        .loss_event        (loss_event),
        .gear              (gear),
        .tracking          (tracking)
    );

endmodule
