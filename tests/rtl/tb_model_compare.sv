// ==============================================================================
// tb_model_compare.sv  Logic registers per cycle for the model's check
// ==============================================================================
`timescale 1ns/1ps

module tb_model_compare;

    localparam int DECISIONS_MAX = 8192;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        early   = 1'b0;

    int          integrator_preset = 512 * 16384;
    int          kp_acq            = 0;
    int          kp_track          = 0;
    int          ki_track          = 0;
    int          dwell             = 16;
    int          ki_taper          = 3;
    int          lock_window       = 64;
    int          lock_run          = 48;
    int          lock_changes      = 6;
    int          loss_run          = 96;
    int          count             = 0;
    string       decision_file;
    string       edge_file;

    logic        decisions [DECISIONS_MAX];
    logic [3:0]  edge_counts [DECISIONS_MAX];
    logic [3:0]  edges = 4'd1;

    logic [9:0]  code;
    logic [30:0] unary;
    logic [4:0]  binary;
    logic        lock;
    logic        loss;
    logic        loss_event;
    logic [3:0]  gear;
    logic        tracking;
    logic [1:0]  release_sync;

    // Presets load on the two edges after reset release, as in the top
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    loop_core dut (
        .clk               (ref_clk),
        .rst_n             (rst_n),
        .load              (!release_sync[1]),
        .early             (early),
        .edges             (edges),
        .capture           (1'b1),
        .count_error       (1'b0),
        .integrator_preset (24'(integrator_preset)),
        .kp_acq            (22'(kp_acq)),
        .kp_track          (22'(kp_track)),
        .ki_track          (22'(ki_track)),
        .dwell             (8'(dwell)),
        .ki_taper          (3'(ki_taper)),
        .lock_window       (9'(lock_window)),
        .lock_run          (9'(lock_run)),
        .lock_changes      (8'(lock_changes)),
        .loss_run          (13'(loss_run)),
        .code              (code),
        .unary             (unary),
        .binary            (binary),
        .lock              (lock),
        .loss              (loss),
        .loss_event        (loss_event),
        .gear              (gear),
        .tracking          (tracking)
    );

    always #10 ref_clk = ~ref_clk;

    // One row per rising edge after reset release. Level and loss_event are
    // combinational, so they are taken just before the edge that uses them.
    logic [23:0] edge_level;
    logic        edge_loss_event;

    task automatic clock_edge(input logic decision, input logic [3:0] edge_count);
        @(negedge ref_clk);
        early = decision;
        edges = edge_count;
        #1;
        edge_level      = dut.filter.level;
        edge_loss_event = dut.loss_event;
        @(posedge ref_clk);
        #1;
        $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d  %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 code, unary, binary, dut.filter.integrator, edge_level, dut.kp, dut.gears.ki_held,
                 gear, tracking, lock, loss, edge_loss_event,
                 dut.modulator.residue, dut.gears.dwell_count, dut.gears.capturing, dut.gears.capture_steps,
                 dut.gears.decided,
                 dut.gears.last_early, dut.detector.last_early, dut.detector.run_length,
                 dut.detector.window_count, dut.detector.changes, dut.detector.drift,
                 dut.detector.drift_low, dut.detector.drift_high, dut.detector.pending,
                 dut.detector.hold_count, dut.detector.timeout_count);
    endtask

    initial begin
        void'($value$plusargs("integrator_preset=%d", integrator_preset));
        void'($value$plusargs("kp_acq=%d", kp_acq));
        void'($value$plusargs("kp_track=%d", kp_track));
        void'($value$plusargs("ki_track=%d", ki_track));
        void'($value$plusargs("dwell=%d", dwell));
        void'($value$plusargs("ki_taper=%d", ki_taper));
        void'($value$plusargs("lock_window=%d", lock_window));
        void'($value$plusargs("lock_run=%d", lock_run));
        void'($value$plusargs("lock_changes=%d", lock_changes));
        void'($value$plusargs("loss_run=%d", loss_run));
        void'($value$plusargs("count=%d", count));
        if (!$value$plusargs("decisions=%s", decision_file) || !$value$plusargs("edges=%s", edge_file)
                || count > DECISIONS_MAX) begin
            $display("tb_model_compare: needs +decisions=FILE, +edges=FILE and +count=N up to %0d", DECISIONS_MAX);
            $finish;
        end
        $readmemb(decision_file, decisions, 0, count - 1);
        $readmemh(edge_file, edge_counts, 0, count - 1);

        // Reset release, then the two load edges
        repeat (2) @(posedge ref_clk);
        #5 rst_n = 1'b1;
        repeat (2) clock_edge(1'b0, 4'd1);

        for (int n = 0; n < count; n++)
            clock_edge(decisions[n], edge_counts[n]);
        $finish;
    end

endmodule
