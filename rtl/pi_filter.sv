// ==============================================================================
// pi_filter.sv  Saturating proportional-integral loop filter
// ==============================================================================
`timescale 1ns/1ps

module pi_filter #(
    parameter int         GAIN_WIDTH = 22,
    parameter logic [9:0] CODE_RESET = 10'd512
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  load,
    input  logic                  early,
    input  logic [23:0]           integrator_preset,
    input  logic [GAIN_WIDTH-1:0] kp,
    input  logic [GAIN_WIDTH-1:0] ki,
    output logic [23:0]           level,
    output logic                  railed,
    output logic                  near_end
);

    // Q10.14 code domain
    localparam logic [23:0] INTEGRATOR_MAX   = 24'hFFFFFF;
    localparam logic [23:0] LEVEL_MAX        = 24'hFFC000;
    localparam logic [23:0] INTEGRATOR_RESET = {CODE_RESET, 14'd0};

    logic [23:0] integrator;
    logic [23:0] integrator_next;

    function automatic logic [23:0] step_clamped(
        input logic [23:0]           value,
        input logic [GAIN_WIDTH-1:0] gain,
        input logic                  down,
        input logic [23:0]           ceiling
    );
        logic [24:0] wide;
        if (down)
            wide = (25'(gain) > 25'(value)) ? 25'd0 : 25'(value) - 25'(gain);
        else
            wide = 25'(value) + 25'(gain);
        step_clamped = (wide > 25'(ceiling)) ? ceiling : wide[23:0];
    endfunction

    assign integrator_next = step_clamped(integrator, ki, early, INTEGRATOR_MAX);

    // The output is limited to 1023.0 rather than the integrator's top so that
    // the sigma-delta sum can never carry out of the 10-bit code.
    assign level = load ? ((integrator_preset > LEVEL_MAX) ? LEVEL_MAX : integrator_preset)
                        : step_clamped(integrator_next, kp, early, LEVEL_MAX);

    // Integrator in code 0 or 1023
    assign railed = &integrator[23:14] || ~|integrator[23:14];

    // Integrator within 16 codes of an end (0 to 15 or 1008 to 1023). The
    // band search puts the calibrated code hundreds of codes from either end,
    // so a loop in there is one that is running out of range.
    assign near_end = &integrator[23:18] || ~|integrator[23:18];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integrator <= INTEGRATOR_RESET;
        else if (load)
            integrator <= integrator_preset;
        else
            integrator <= integrator_next;
    end

endmodule
