// ==============================================================================
// lock_detect.sv  Lock and loss-of-lock from early/late decisions
// ==============================================================================
`timescale 1ns/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       early,
    input  logic       tracking,
    input  logic       count_error,
    input  logic [8:0] lock_window,
    input  logic [12:0] loss_run,
    output logic       lock,
    output logic       loss,
    output logic       loss_event
);

    logic              last_early;
    logic [12:0]       run_length;
    logic [12:0]       run_next;
    logic [8:0]        window_count;
    logic signed [9:0] balance;
    logic signed [9:0] balance_next;
    logic [9:0]        imbalance;
    logic              window_end;
    logic              balanced;

    // Equal-decision run
    always_comb begin
        if (early != last_early)
            run_next = 13'd1;
        else if (run_length == '1)
            run_next = run_length;
        else
            run_next = run_length + 13'd1;
    end

    // Loss on a run of equal decisions, or on a frequency counter error
    assign loss_event = tracking && (run_next >= loss_run || count_error);

    // Balance over one window, limit lock_window/4 (at least 24 of 64 each way)
    assign balance_next = early ? balance - 10'sd1 : balance + 10'sd1;
    assign imbalance    = balance_next < 0 ? 10'(-balance_next) : 10'(balance_next);
    assign window_end   = window_count == lock_window - 9'd1;
    assign balanced     = imbalance <= {3'd0, lock_window[8:2]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_early   <= 1'b0;
            run_length   <= '0;
            window_count <= '0;
            balance      <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
        end else if (clear) begin
            last_early   <= 1'b0;
            run_length   <= '0;
            window_count <= '0;
            balance      <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
        end else begin
            last_early <= early;
            run_length <= run_next;

            if (loss_event) begin
                lock <= 1'b0;
                loss <= 1'b1;
            end

            if (!tracking || lock || loss_event) begin
                window_count <= '0;
                balance      <= '0;
            end else if (window_end) begin
                window_count <= '0;
                balance      <= '0;
                if (balanced)
                    lock <= 1'b1;
            end else begin
                window_count <= window_count + 9'd1;
                balance      <= balance_next;
            end
        end
    end

endmodule
