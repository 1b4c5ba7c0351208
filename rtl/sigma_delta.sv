// ==============================================================================
// sigma_delta.sv  First-order 14-bit sigma-delta and DAC register bank
// ==============================================================================
`timescale 1ns/1ps

module sigma_delta #(
    parameter logic [9:0] CODE_RESET = 10'd512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [23:0] level,
    output logic [9:0]  code,
    output logic [30:0] unary,
    output logic [4:0]  binary
);

    localparam logic [30:0] UNARY_RESET = 31'((64'd1 << CODE_RESET[9:5]) - 64'd1);

    logic [13:0] residue;
    logic [23:0] total;
    logic [30:0] unary_next;

    // Level is at most 1023.0, so the sum stays within 24 bits
    assign total = level + {10'd0, clear ? 14'd0 : residue};

    // Thermometer decode of the five MSBs
    for (genvar i = 0; i < 31; i++) begin : g_unary
        assign unary_next[i] = total[23:19] > 5'(i);
    end

    // DAC switch bank
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= CODE_RESET;
            unary   <= UNARY_RESET;
            residue <= '0;
        end else begin
            code    <= total[23:14];
            unary   <= unary_next;
            residue <= clear ? 14'd0 : total[13:0];
        end
    end

    assign binary = code[4:0];

endmodule
