// ==============================================================================
// mikstrobeclock_logic.sv  Loop logic top on ref_clk
// ==============================================================================
`timescale 1ns/1ps

module mikstrobeclock_logic #(
    parameter int         GAIN_WIDTH = 22,
    // Reset state, so that the DCO runs at a known setting before the presets load
    parameter logic [4:0] BAND_RESET = 5'd16,
    parameter logic [1:0] NSEL_RESET = 2'd2,
    parameter logic [9:0] CODE_RESET = 10'd512
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  early,

    input  logic [4:0]            band_preset,
    input  logic [1:0]            nsel_preset,
    input  logic [23:0]           integrator_preset,
    input  logic [GAIN_WIDTH-1:0] kp_acq,
    input  logic [GAIN_WIDTH-1:0] kp_track,
    input  logic [GAIN_WIDTH-1:0] ki_track,
    input  logic [7:0]            dwell,
    input  logic [8:0]            lock_window,
    input  logic [8:0]            loss_run,

    output logic [9:0]            code,
    output logic [30:0]           unary,
    output logic [4:0]            binary,
    output logic [4:0]            band,
    output logic [1:0]            nsel,
    output logic                  lock,
    output logic                  loss,
    output logic [3:0]            gear,
    output logic                  tracking
);


    logic [1:0]            release_sync;
    logic                  load;
    logic                  loss_event;
    logic [GAIN_WIDTH-1:0] kp;
    logic [GAIN_WIDTH-1:0] ki;
    logic [23:0]           level;

    // Reset release
    // Presets are loaded on the two clock edges after rst_n rises, and the
    // first decision is taken on the third.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign load = !release_sync[1];

    // Band and divider
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= BAND_RESET;
            nsel <= NSEL_RESET;
        end else if (load) begin
            band <= band_preset;
            nsel <= nsel_preset;
        end
    end

    gear_shift #(
        .GAIN_WIDTH (GAIN_WIDTH)
    ) gears (
        .clk      (ref_clk),
        .rst_n    (rst_n),
        .load     (load),
        .restart  (loss_event),
        .kp_acq   (kp_acq),
        .kp_track (kp_track),
        .ki_track (ki_track),
        .dwell    (dwell),
        .kp       (kp),
        .ki       (ki),
        .gear     (gear),
        .tracking (tracking)
    );

    pi_filter #(
        .GAIN_WIDTH (GAIN_WIDTH),
        .CODE_RESET (CODE_RESET)
    ) filter (
        .clk               (ref_clk),
        .rst_n             (rst_n),
        .load              (load),
        .early             (early),
        .integrator_preset (integrator_preset),
        .kp                (kp),
        .ki                (ki),
        .level             (level)
    );

    sigma_delta #(
        .CODE_RESET (CODE_RESET)
    ) modulator (
        .clk    (ref_clk),
        .rst_n  (rst_n),
        .clear  (load),
        .level  (level),
        .code   (code),
        .unary  (unary),
        .binary (binary)
    );

    lock_detect detector (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .clear       (load),
        .early       (early),
        .tracking    (tracking),
        .lock_window (lock_window),
        .loss_run    (loss_run),
        .lock        (lock),
        .loss        (loss),
        .loss_event  (loss_event)
    );

endmodule
