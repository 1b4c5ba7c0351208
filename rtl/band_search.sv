// ==============================================================================
// band_search.sv  Successive approximation of the DCO band
// ==============================================================================
`timescale 1ns/1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        count_done,
    input  logic [13:0] count,
    output logic        count_start,
    output logic        done,
    output logic [4:0]  band
);

    // Bands fall in frequency as their index rises, so a bit stays set while
    // the DCO still counts at least the target there. A window of 256
    // reference cycles holds 256 divider edges at the target.
    localparam logic [13:0] TARGET        = 14'd256;
    localparam logic [4:0]  SETTLE_CYCLES = 5'd16;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE} step_t;
    typedef enum logic [1:0] {APPROXIMATE, FINAL, NEIGHBOUR} phase_t;

    step_t       step;
    phase_t      phase;
    logic [4:0]  result;
    logic [4:0]  neighbour;
    logic [2:0]  bit_index;
    logic [4:0]  settle_count;
    logic [13:0] final_count;
    logic [13:0] final_error;
    logic [13:0] neighbour_error;
    logic        faster;

    assign faster          = count >= TARGET;
    assign final_error     = distance(final_count);
    assign neighbour_error = distance(count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            phase        <= APPROXIMATE;
            result       <= '0;
            neighbour    <= '0;
            bit_index    <= '0;
            settle_count <= '0;
            final_count  <= '0;
            band         <= 5'd16;
            count_start  <= 1'b0;
            done         <= 1'b0;
        end else if (clear) begin
            step        <= IDLE;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            case (step)
                IDLE: if (start) begin
                    phase        <= APPROXIMATE;
                    result       <= '0;
                    bit_index    <= 3'd4;
                    band         <= 5'b10000;
                    settle_count <= '0;
                    step         <= SETTLE;
                end

                SETTLE: begin
                    settle_count <= settle_count + 5'd1;
                    if (settle_count == SETTLE_CYCLES - 5'd1) begin
                        count_start <= 1'b1;
                        step        <= COUNT;
                    end
                end

                COUNT: if (count_done)
                    step <= DECIDE;

                DECIDE: begin
                    settle_count <= '0;
                    step         <= SETTLE;
                    case (phase)
                        APPROXIMATE: begin
                            if (bit_index == 3'd0) begin
                                phase <= FINAL;
                                band  <= faster ? band : result;
                            end else begin
                                band <= (faster ? band : result) | (5'd1 << (bit_index - 3'd1));
                            end
                            if (faster)
                                result <= band;
                            bit_index <= bit_index - 3'd1;
                        end

                        FINAL: begin
                            final_count <= count;
                            if (faster && result != 5'd31) begin
                                neighbour <= result + 5'd1;
                                band      <= result + 5'd1;
                                phase     <= NEIGHBOUR;
                            end else if (!faster && result != 5'd0) begin
                                neighbour <= result - 5'd1;
                                band      <= result - 5'd1;
                                phase     <= NEIGHBOUR;
                            end else begin
                                step <= IDLE;
                                done <= 1'b1;
                            end
                        end

                        default: begin
                            band <= (neighbour_error < final_error) ? neighbour : result;
                            step <= IDLE;
                            done <= 1'b1;
                        end
                    endcase
                end

                default: step <= IDLE;
            endcase
        end
    end

    function automatic logic [13:0] distance(input logic [13:0] value);
        return (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

endmodule
