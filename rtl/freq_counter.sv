// ==============================================================================
// freq_counter.sv  Divider edge counter and counting windows
// ==============================================================================
`timescale 1ns/1ps

module freq_counter #(
    parameter int GRAY_WIDTH = 4
) (
    input  logic        div_clk,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  log2_cycles,
    input  logic        repeat_window,
    output logic        done,
    output logic [3:0]  cycle_edges,
    output logic [13:0] count,
    output logic [23:0] slope_sum
);

    // ------------------------------------------------------------------------
    // Divider clock domain
    // ------------------------------------------------------------------------
    logic [1:0]            div_reset_sync;
    logic [GRAY_WIDTH-1:0] div_gray;
    logic [GRAY_WIDTH-1:0] div_binary;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset_sync <= 2'b00;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    assign div_binary = gray_to_binary(div_gray);

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_gray <= '0;
        else if (div_reset_sync[1])
            div_gray <= binary_to_gray(div_binary + 1'b1);
    end

    // ------------------------------------------------------------------------
    // Crossing into ref_clk
    // ------------------------------------------------------------------------
    // Only one bit of the Gray count changes per divider edge, so two flops
    // give the old or the new count, never a mixture. The divider runs at most
    // three edges a reference cycle, well inside the counter's 16 states.
    logic [GRAY_WIDTH-1:0] gray_meta;
    logic [GRAY_WIDTH-1:0] gray_sync;
    logic [GRAY_WIDTH-1:0] last_binary;
    logic [GRAY_WIDTH-1:0] now_binary;
    logic [GRAY_WIDTH-1:0] edges;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    assign now_binary  = gray_to_binary(gray_sync);
    assign edges       = now_binary - last_binary;
    assign cycle_edges = 4'(edges);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            last_binary <= '0;
        else
            last_binary <= now_binary;
    end

    // ------------------------------------------------------------------------
    // Window of 2^log2_cycles reference cycles
    // ------------------------------------------------------------------------
    // count is the edges in the window. slope_sum adds the running count over
    // the second half of the window and subtracts it over the first, which is
    // (W/2)^2 times the divider edges per reference cycle. Its quantisation
    // error averages over the window instead of falling on its two ends.
    // With repeat high the next window starts on the read that ends this one,
    // so the counts of successive windows add up to the edges over all of
    // them.
    logic        busy;
    logic [11:0] cycle;
    logic [11:0] last_cycle;
    logic [11:0] half_cycle;
    logic [13:0] running_count;
    logic [23:0] running_sum;
    logic [13:0] count_next;
    logic [23:0] sum_next;

    assign last_cycle = 12'((32'd1 << log2_cycles) - 32'd1);
    assign half_cycle = 12'((32'd1 << log2_cycles) >> 1);
    assign count_next = running_count + 14'(edges);
    assign sum_next   = (cycle >= half_cycle) ? running_sum + 24'(count_next) : running_sum - 24'(count_next);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy          <= 1'b0;
            done          <= 1'b0;
            cycle         <= '0;
            running_count <= '0;
            running_sum   <= '0;
            count         <= '0;
            slope_sum     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy          <= 1'b1;
                cycle         <= '0;
                running_count <= '0;
                running_sum   <= '0;
            end else if (busy) begin
                running_count <= count_next;
                running_sum   <= sum_next;
                cycle         <= cycle + 12'd1;
                if (cycle == last_cycle) begin
                    done          <= 1'b1;
                    count         <= count_next;
                    slope_sum     <= sum_next;
                    busy          <= repeat_window;
                    cycle         <= '0;
                    running_count <= '0;
                    running_sum   <= '0;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Gray code
    // ------------------------------------------------------------------------
    function automatic logic [GRAY_WIDTH-1:0] binary_to_gray(input logic [GRAY_WIDTH-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [GRAY_WIDTH-1:0] gray_to_binary(input logic [GRAY_WIDTH-1:0] value);
        logic [GRAY_WIDTH-1:0] result;
        result[GRAY_WIDTH-1] = value[GRAY_WIDTH-1];
        for (int i = GRAY_WIDTH - 2; i >= 0; i--)
            result[i] = result[i+1] ^ value[i];
        return result;
    endfunction

endmodule
