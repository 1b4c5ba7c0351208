// ==============================================================================
// gear_shift.sv  Loop gain gears from acquisition to tracking
// ==============================================================================
`timescale 1ns/1ps

module gear_shift #(
    parameter int GAIN_WIDTH = 22
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  load,
    input  logic                  restart,
    input  logic                  early,
    input  logic                  capture,
    input  logic [GAIN_WIDTH-1:0] kp_acq,
    input  logic [GAIN_WIDTH-1:0] kp_track,
    input  logic [GAIN_WIDTH-1:0] ki_track,
    input  logic [7:0]            dwell,
    input  logic [2:0]            ki_taper,
    output logic [GAIN_WIDTH-1:0] kp,
    output logic [GAIN_WIDTH-1:0] ki,
    output logic [3:0]            gear,
    output logic                  tracking
);

    // Halving stops at gear 14 so that the tracking gear still fits in 4 bits.
    localparam logic [3:0] LAST_HALVING = 4'd14;
    // Integrator steps of one Kp that a parked capture may take
    localparam logic [1:0] CAPTURE_STEPS = 2'd3;

    logic [7:0]            dwell_count;
    logic                  capturing;
    logic [7:0]            capture_count;
    logic [1:0]            capture_steps;
    logic                  parked;
    logic [GAIN_WIDTH-1:0] ki_held;
    logic                  decided;
    logic                  last_early;
    logic [GAIN_WIDTH-1:0] kp_halved;
    logic                  dwell_end;
    logic                  halve;
    logic                  taper;
    logic [GAIN_WIDTH-1:0] ki_quartered;

    assign kp_halved    = kp >> 1;
    assign dwell_end    = dwell_count == dwell - 8'd1;
    assign halve        = kp_halved > kp_track && gear < LAST_HALVING;
    assign ki_quartered = (ki_held >> 2) < ki_track ? ki_track : ki_held >> 2;

    // The 256th equal decision of a capture, while steps remain
    assign parked = capturing && decided && early == last_early && capture_count == 8'd255
                    && capture_steps != CAPTURE_STEPS;
    assign ki     = parked ? kp : ki_held;

    // Integrator taper
    // Ki quarters, in place of Kp / 16, on the halvings that bring Kp within
    // 2^ki_taper of the tracking Kp, and never drops below the tracking Ki.
    // Gears with Kp / Ki of 16 hand the tracking gear an integrator up to
    // twice its Kp off, which it then takes hundreds of cycles to slew back.
    assign taper = {7'd0, kp_halved} <= ({7'd0, kp_track} << ki_taper);

    // Phase capture
    // After a load the integrator is held until the decisions first change
    // sign. A phase error pulled in with the integrator running would charge
    // it by about a sixteenth of the error in frequency, left for the later
    // gears to unwind through cycle slips; the calibrated preset already puts
    // the frequency within a few LSB. Kp alone pulls in half a reference
    // cycle within 1 / (2 Kp) decisions, 50 at the acquisition gain, so 256
    // equal decisions mean a parked phase: a frequency error of about Kp,
    // which the proportional step cancels on one side. On the 256th equal
    // decision the integrator takes that step itself (Ki = Kp for that one
    // decision, in its direction) and the capture goes on with the frequency
    // on target. After CAPTURE_STEPS such steps the gears start in any case.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp            <= '0;
            ki_held       <= '0;
            gear          <= '0;
            tracking      <= 1'b0;
            dwell_count   <= '0;
            capturing     <= 1'b0;
            capture_count <= '0;
            capture_steps <= '0;
            decided       <= 1'b0;
            last_early    <= 1'b0;
        end else if (load || restart) begin
            kp            <= kp_acq;
            ki_held       <= capture ? '0 : kp_acq >> 4;
            gear          <= '0;
            tracking      <= 1'b0;
            dwell_count   <= '0;
            capturing     <= capture;
            capture_count <= '0;
            capture_steps <= '0;
            decided       <= 1'b0;
            last_early    <= 1'b0;
        end else if (capturing) begin
            decided       <= 1'b1;
            last_early    <= early;
            capture_count <= capture_count + 8'd1;
            if (parked) begin
                capture_steps <= capture_steps + 2'd1;
            end else if ((decided && early != last_early) || capture_count == 8'd255) begin
                capturing <= 1'b0;
                ki_held   <= kp >> 4;
            end
        end else if (!tracking) begin
            if (dwell_end) begin
                dwell_count <= '0;
                gear        <= gear + 4'd1;
                if (halve) begin
                    kp      <= kp_halved;
                    ki_held <= taper ? ki_quartered : kp_halved >> 4;
                end else begin
                    kp       <= kp_track;
                    ki_held  <= ki_track;
                    tracking <= 1'b1;
                end
            end else begin
                dwell_count <= dwell_count + 8'd1;
            end
        end
    end

endmodule
