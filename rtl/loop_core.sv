// ==============================================================================
// loop_core.sv  PI filter, gears, sigma-delta and lock detection
// ==============================================================================
`timescale 1ns/1ps

module loop_core #(
    parameter int         GAIN_WIDTH = 22,
    parameter logic [9:0] CODE_RESET = 10'd512
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  load,
    input  logic                  early,
    input  logic [3:0]            edges,
    input  logic                  capture,
    input  logic                  count_error,
    input  logic [23:0]           integrator_preset,
    input  logic [GAIN_WIDTH-1:0] kp_acq,
    input  logic [GAIN_WIDTH-1:0] kp_track,
    input  logic [GAIN_WIDTH-1:0] ki_track,
    input  logic [7:0]            dwell,
    input  logic [2:0]            ki_taper,
    input  logic [8:0]            lock_window,
    input  logic [8:0]            lock_run,
    input  logic [7:0]            lock_changes,
    input  logic [12:0]           loss_run,
    output logic [9:0]            code,
    output logic [30:0]           unary,
    output logic [4:0]            binary,
    output logic                  lock,
    output logic                  loss,
    output logic                  loss_event,
    output logic [3:0]            gear,
    output logic                  tracking
);

    logic [GAIN_WIDTH-1:0] kp;
    logic [GAIN_WIDTH-1:0] ki;
    logic [23:0]           level;
    logic                  railed;
    logic                  near_end;

    gear_shift #(
        .GAIN_WIDTH (GAIN_WIDTH)
    ) gears (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .restart  (loss_event),
        .early    (early),
        .capture  (capture),
        .kp_acq   (kp_acq),
        .kp_track (kp_track),
        .ki_track (ki_track),
        .dwell    (dwell),
        .ki_taper (ki_taper),
        .kp       (kp),
        .ki       (ki),
        .gear     (gear),
        .tracking (tracking)
    );

    pi_filter #(
        .GAIN_WIDTH (GAIN_WIDTH),
        .CODE_RESET (CODE_RESET)
    ) filter (
        .clk               (clk),
        .rst_n             (rst_n),
        .load              (load),
        .early             (early),
        .integrator_preset (integrator_preset),
        .kp                (kp),
        .ki                (ki),
        .level             (level),
        .railed            (railed),
        .near_end          (near_end)
    );

    sigma_delta #(
        .CODE_RESET (CODE_RESET)
    ) modulator (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (load),
        .level  (level),
        .code   (code),
        .unary  (unary),
        .binary (binary)
    );

    lock_detect detector (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (load),
        .early        (early),
        .edges        (edges),
        .tracking     (tracking),
        .railed       (railed),
        .near_end     (near_end),
        .count_error  (count_error),
        .lock_window  (lock_window),
        .lock_run     (lock_run),
        .lock_changes (lock_changes),
        .loss_run     (loss_run),
        .lock         (lock),
        .loss         (loss),
        .loss_event   (loss_event)
    );

endmodule
