// ==============================================================================
// serial_divider.sv  Restoring divider, one quotient bit a cycle
// ==============================================================================
`timescale 1ns/1ps

module serial_divider #(
    parameter int NUMERATOR_WIDTH = 48,
    parameter int DIVISOR_WIDTH   = 24,
    parameter int QUOTIENT_WIDTH  = 24
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       start,
    input  logic [NUMERATOR_WIDTH-1:0] numerator,
    input  logic [DIVISOR_WIDTH-1:0]   divisor,
    output logic                       done,
    output logic [QUOTIENT_WIDTH-1:0]  quotient,
    output logic                       overflow
);

    localparam int STEP_WIDTH = $clog2(NUMERATOR_WIDTH + 1);

    logic [NUMERATOR_WIDTH-1:0] shifter;
    logic [DIVISOR_WIDTH-1:0]   remainder;
    logic                       busy;
    logic [DIVISOR_WIDTH:0]     trial;
    logic [DIVISOR_WIDTH:0]     difference;
    logic [STEP_WIDTH-1:0]      steps_left;

    assign trial      = {remainder, shifter[NUMERATOR_WIDTH-1]};
    assign difference = trial - {1'b0, divisor};

    // The quotient bits fill the shifter from the right as the numerator
    // leaves it on the left.
    assign quotient = shifter[QUOTIENT_WIDTH-1:0];
    assign overflow = |shifter[NUMERATOR_WIDTH-1:QUOTIENT_WIDTH] || divisor == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shifter    <= '0;
            remainder  <= '0;
            steps_left <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                shifter    <= numerator;
                remainder  <= '0;
                steps_left <= STEP_WIDTH'(NUMERATOR_WIDTH);
                busy       <= 1'b1;
            end else if (busy) begin
                if (!difference[DIVISOR_WIDTH]) begin
                    remainder <= difference[DIVISOR_WIDTH-1:0];
                    shifter   <= {shifter[NUMERATOR_WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= trial[DIVISOR_WIDTH-1:0];
                    shifter   <= {shifter[NUMERATOR_WIDTH-2:0], 1'b0};
                end
                steps_left <= steps_left - 1'b1;
                if (steps_left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
