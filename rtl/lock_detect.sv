// ==============================================================================
// lock_detect.sv  Lock and loss-of-lock from decisions and divider edges
// ==============================================================================
`timescale 1ns/1ps

module lock_detect #(
    parameter int RAIL_HOLD = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        early,
    input  logic [3:0]  edges,
    input  logic        tracking,
    input  logic        railed,
    input  logic        near_end,
    input  logic        count_error,
    input  logic [8:0]  lock_window,
    input  logic [8:0]  lock_run,
    input  logic [7:0]  lock_changes,
    input  logic [12:0] loss_run,
    output logic        lock,
    output logic        loss,
    output logic        loss_event
);

    localparam logic [11:0] TIMEOUT_LAST = 12'd4095;

    logic              last_early;
    logic [12:0]       run_length;
    logic [12:0]       run_next;
    logic [8:0]        window_count;
    logic [7:0]        changes;
    logic [7:0]        changes_next;
    logic              pending;
    logic signed [1:0] drift;
    logic signed [1:0] drift_low;
    logic signed [1:0] drift_high;
    logic signed [5:0] drift_next;
    logic signed [1:0] drift_low_next;
    logic signed [1:0] drift_high_next;
    logic [9:0]        hold_count;
    logic [11:0]       timeout_count;
    logic              changed;
    logic              slipped;
    logic              broken;
    logic              window_end;
    logic              hold_done;
    logic              timed_out;
    logic              dropped;

    // Equal-decision run
    always_comb begin
        if (early != last_early)
            run_next = 13'd1;
        else if (run_length == '1)
            run_next = run_length;
        else
            run_next = run_length + 13'd1;
    end

    // Edge sum against its two adjacent values
    assign drift_next = 6'(drift) + 6'(signed'({1'b0, edges})) - 6'sd1;
    assign slipped    = drift_next - 6'(drift_low) >= 6'sd2 || 6'(drift_high) - drift_next >= 6'sd2;
    assign drift_low_next  = drift_next < 6'(drift_low) ? 2'(drift_next) : drift_low;
    assign drift_high_next = drift_next > 6'(drift_high) ? 2'(drift_next) : drift_high;

    // Loss: a long run, a counter error, no flag within the timeout, or a
    // slip or an integrator end while locked
    assign timed_out  = !lock && timeout_count == TIMEOUT_LAST;
    assign dropped    = lock && (slipped || railed);
    assign loss_event = tracking && (run_next >= loss_run || count_error || timed_out || dropped);

    // Lock window
    assign changed      = early != last_early;
    assign changes_next = (changes == '1 || !changed || window_count == '0) ? changes : changes + 8'd1;
    assign broken       = run_next > {4'd0, lock_run} || slipped || near_end;
    assign window_end   = window_count == lock_window - 9'd1;
    assign hold_done    = hold_count >= 10'(RAIL_HOLD);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_early    <= 1'b0;
            run_length    <= '0;
            hold_count    <= '0;
            timeout_count <= '0;
            window_count  <= '0;
            changes       <= '0;
            pending       <= 1'b0;
            drift         <= '0;
            drift_low     <= '0;
            drift_high    <= '0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else if (clear) begin
            last_early    <= 1'b0;
            run_length    <= '0;
            hold_count    <= '0;
            timeout_count <= '0;
            window_count  <= '0;
            changes       <= '0;
            pending       <= 1'b0;
            drift         <= '0;
            drift_low     <= '0;
            drift_high    <= '0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else begin
            last_early <= early;
            run_length <= run_next;

            if (near_end)
                hold_count <= '0;
            else if (!hold_done)
                hold_count <= hold_count + 10'd1;

            if (tracking && !lock)
                timeout_count <= timeout_count + 12'd1;
            else
                timeout_count <= '0;

            if (loss_event) begin
                lock <= 1'b0;
                loss <= 1'b1;
            end

            // Once locked, the edge sum must stay within two adjacent values.
            // Before, a window that passes waits for the run in progress at
            // its end to end within lock_run, and the integrator must have
            // stayed 16 codes or more off both ends for RAIL_HOLD cycles: a
            // loop held near an end by drift tracks for a while and then
            // runs out of range, so its flag would be false. Once locked,
            // only the ends themselves drop the flag.
            if (lock && !loss_event) begin
                drift      <= 2'(drift_next);
                drift_low  <= drift_low_next;
                drift_high <= drift_high_next;
            end else if (!tracking || lock || loss_event || broken
                         || (pending && changed) || (!pending && window_end && changes_next < lock_changes)) begin
                window_count <= '0;
                changes      <= '0;
                pending      <= 1'b0;
                drift        <= '0;
                drift_low    <= '0;
                drift_high   <= '0;
                if (tracking && !lock && !loss_event && !broken && pending && changed)
                    lock <= hold_done;
            end else begin
                if (!pending) begin
                    pending      <= window_end;
                    window_count <= window_end ? window_count : window_count + 9'd1;
                    changes      <= changes_next;
                end
                drift      <= 2'(drift_next);
                drift_low  <= drift_low_next;
                drift_high <= drift_high_next;
            end
        end
    end

endmodule
