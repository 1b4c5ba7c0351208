// ==============================================================================
// gain_cal.sv  DCO gain calibration and loop gain scaling
// ==============================================================================
`timescale 1ns/1ps

module gain_cal #(
    parameter int GAIN_WIDTH = 22
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clear,
    input  logic                  start,
    input  logic [23:0]           track_gain,
    input  logic [23:0]           acquisition_gain,
    input  logic                  count_done,
    input  logic [13:0]           count,
    input  logic [23:0]           slope_sum,
    output logic                  count_start,
    output logic [9:0]            code,
    output logic                  done,
    output logic                  failed,
    output logic                  alternate,
    output logic [23:0]           measured_gain,
    output logic [GAIN_WIDTH-1:0] kp_acq,
    output logic [GAIN_WIDTH-1:0] kp_track,
    output logic [GAIN_WIDTH-1:0] ki_track,
    output logic [23:0]           integrator_preset
);

    // A 2048-cycle window gives slope_sum = 2^20 edges per reference cycle, and
    // the target rate is one divider edge a reference cycle. With G the
    // register value of Kp K / f in units of 2^-30:
    //   measured_gain = slope_sum(768) - slope_sum(256) = 2^29 K / f
    //   Kp            = G 2^13 / measured_gain                (2^-14 LSB)
    //   preset        = 256 + 512 (2^20 - slope_sum(256)) / measured_gain
    // The target is reachable when the preset lies within codes 0 to 1023.
    // When either window counts within 8 edges of 2048, the divider hardly
    // moves against the reference, the slope sum can be off by 2/W, and the
    // pair is measured again at codes 128 and 640.
    localparam logic [23:0] AT_TARGET     = 24'd1 << 20;
    localparam logic [13:0] WINDOW_EDGES  = 14'd2048;
    localparam logic [13:0] NEAR_EDGES    = 14'd8;
    localparam logic [23:0] LEVEL_MAX     = 24'hFFC000;
    localparam logic [4:0]  SETTLE_CYCLES = 5'd16;
    localparam logic [GAIN_WIDTH-1:0] GAIN_MAX = '1;

    typedef enum logic [3:0] {
        IDLE, SETTLE, COUNT, DIVIDE_TRACK, DIVIDE_ACQUISITION, DIVIDE_PRESET, FINISH
    } step_t;

    step_t       step;
    logic        high_code;
    logic [4:0]  settle_count;
    logic [23:0] sum_low;
    logic [24:0] difference;
    logic [24:0] offset;
    logic [23:0] offset_size;
    logic        offset_down;
    logic [23:0] code_base;
    logic        near_reference;

    logic        divide_start;
    logic [47:0] numerator;
    logic        divide_done;
    logic [23:0] quotient;
    logic        divide_overflow;

    assign code           = (alternate ? 10'd128 : 10'd256) + (high_code ? 10'd512 : 10'd0);
    assign code_base      = {(alternate ? 10'd128 : 10'd256), 14'd0};
    assign near_reference = (count > WINDOW_EDGES - NEAR_EDGES) && (count < WINDOW_EDGES + NEAR_EDGES);
    assign difference  = {1'b0, slope_sum} - {1'b0, sum_low};
    assign offset      = {1'b0, AT_TARGET} - {1'b0, sum_low};
    assign offset_down = offset[24];
    assign offset_size = offset_down ? 24'(-offset) : offset[23:0];

    always_comb begin
        case (step)
            DIVIDE_TRACK:       numerator = {11'd0, track_gain, 13'd0};
            DIVIDE_ACQUISITION: numerator = {11'd0, acquisition_gain, 13'd0};
            default:            numerator = {1'b0, offset_size, 23'd0};
        endcase
    end

    serial_divider #(
        .NUMERATOR_WIDTH (48),
        .DIVISOR_WIDTH   (24),
        .QUOTIENT_WIDTH  (24)
    ) divider (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (divide_start),
        .numerator (numerator),
        .divisor   (measured_gain),
        .done      (divide_done),
        .quotient  (quotient),
        .overflow  (divide_overflow)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step              <= IDLE;
            high_code         <= 1'b0;
            alternate         <= 1'b0;
            settle_count      <= '0;
            sum_low           <= '0;
            count_start       <= 1'b0;
            divide_start      <= 1'b0;
            done              <= 1'b0;
            failed            <= 1'b0;
            measured_gain     <= '0;
            kp_acq            <= '0;
            kp_track          <= '0;
            ki_track          <= '0;
            integrator_preset <= {10'd512, 14'd0};
        end else if (clear) begin
            step         <= IDLE;
            high_code    <= 1'b0;
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            done         <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            done         <= 1'b0;
            case (step)
                IDLE: if (start) begin
                    high_code    <= 1'b0;
                    alternate    <= 1'b0;
                    settle_count <= '0;
                    failed       <= 1'b0;
                    step         <= SETTLE;
                end

                SETTLE: begin
                    settle_count <= settle_count + 5'd1;
                    if (settle_count == SETTLE_CYCLES - 5'd1) begin
                        count_start <= 1'b1;
                        step        <= COUNT;
                    end
                end

                // Gain measurement at codes 256 and 768, or 128 and 640
                COUNT: if (count_done) begin
                    settle_count <= '0;
                    if (!alternate && near_reference) begin
                        alternate <= 1'b1;
                        high_code <= 1'b0;
                        step      <= SETTLE;
                    end else if (!high_code) begin
                        sum_low   <= slope_sum;
                        high_code <= 1'b1;
                        step      <= SETTLE;
                    end else if (difference[24] || difference == '0) begin
                        failed <= 1'b1;
                        step   <= FINISH;
                    end else begin
                        measured_gain <= difference[23:0];
                        divide_start  <= 1'b1;
                        step          <= DIVIDE_TRACK;
                    end
                end

                // Gains and preset by the serial divider
                DIVIDE_TRACK: if (divide_done) begin
                    if (divide_overflow || |quotient[23:GAIN_WIDTH]) begin
                        failed <= 1'b1;
                        step   <= FINISH;
                    end else begin
                        kp_track     <= quotient[GAIN_WIDTH-1:0];
                        ki_track     <= quotient[GAIN_WIDTH-1:0] >> 7;
                        divide_start <= 1'b1;
                        step         <= DIVIDE_ACQUISITION;
                    end
                end

                DIVIDE_ACQUISITION: if (divide_done) begin
                    kp_acq       <= (divide_overflow || |quotient[23:GAIN_WIDTH]) ? GAIN_MAX
                                                                                 : quotient[GAIN_WIDTH-1:0];
                    divide_start <= 1'b1;
                    step         <= DIVIDE_PRESET;
                end

                DIVIDE_PRESET: if (divide_done) begin
                    step <= FINISH;
                    if (divide_overflow)
                        failed <= 1'b1;
                    else if (offset_down && quotient > code_base)
                        failed <= 1'b1;
                    else if (!offset_down && quotient > LEVEL_MAX - code_base)
                        failed <= 1'b1;
                    else
                        integrator_preset <= offset_down ? code_base - quotient : code_base + quotient;
                end

                FINISH: begin
                    high_code <= 1'b0;
                    done      <= 1'b1;
                    step      <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
