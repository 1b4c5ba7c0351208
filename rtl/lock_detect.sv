// ==============================================================================
// lock_detect.sv  Lock and loss-of-lock from decisions and divider edges
// ==============================================================================
`timescale 1ns/1ps

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        early,
    input  logic [3:0]  edges,
    input  logic        tracking,
    input  logic        count_error,
    input  logic [8:0]  lock_window,
    input  logic [8:0]  lock_run,
    input  logic [7:0]  lock_changes,
    input  logic [12:0] loss_run,
    output logic        lock,
    output logic        loss,
    output logic        loss_event
);

    logic              last_early;
    logic [12:0]       run_length;
    logic [12:0]       run_next;
    logic [8:0]        window_count;
    logic [7:0]        changes;
    logic [7:0]        changes_next;
    logic signed [1:0] drift;
    logic signed [1:0] drift_low;
    logic signed [1:0] drift_high;
    logic signed [5:0] drift_next;
    logic              changed;
    logic              slipped;
    logic              broken;
    logic              window_end;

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

    // Lock window: no run longer than lock_run, at least lock_changes sign
    // changes, and the divider edges less the reference cycles within two
    // adjacent values. The edge sum leaves its pair only on a slip, so drift
    // and its bounds stay within -1 to 1.
    assign changed      = early != last_early && window_count != '0;
    assign changes_next = (changes == '1 || !changed) ? changes : changes + 8'd1;
    assign drift_next   = 6'(drift) + 6'(signed'({1'b0, edges})) - 6'sd1;
    assign slipped      = drift_next - 6'(drift_low) >= 6'sd2 || 6'(drift_high) - drift_next >= 6'sd2;
    assign broken       = run_next > {4'd0, lock_run} || slipped;
    assign window_end   = window_count == lock_window - 9'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_early   <= 1'b0;
            run_length   <= '0;
            window_count <= '0;
            changes      <= '0;
            drift        <= '0;
            drift_low    <= '0;
            drift_high   <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
        end else if (clear) begin
            last_early   <= 1'b0;
            run_length   <= '0;
            window_count <= '0;
            changes      <= '0;
            drift        <= '0;
            drift_low    <= '0;
            drift_high   <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
        end else begin
            last_early <= early;
            run_length <= run_next;

            if (loss_event) begin
                lock <= 1'b0;
                loss <= 1'b1;
            end

            if (!tracking || lock || loss_event || broken || window_end) begin
                window_count <= '0;
                changes      <= '0;
                drift        <= '0;
                drift_low    <= '0;
                drift_high   <= '0;
            end else begin
                window_count <= window_count + 9'd1;
                changes      <= changes_next;
                drift        <= 2'(drift_next);
                if (drift_next < 6'(drift_low))
                    drift_low <= 2'(drift_next);
                if (drift_next > 6'(drift_high))
                    drift_high <= 2'(drift_next);
            end

            if (tracking && !lock && !loss_event && !broken && window_end && changes_next >= lock_changes)
                lock <= 1'b1;
        end
    end

endmodule
