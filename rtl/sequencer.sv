// ==============================================================================
// sequencer.sv  Start-up, calibration and relock sequence
// ==============================================================================
`timescale 1ns/1ps

module sequencer #(
    parameter logic OVERRIDE_RESET = 1'b0,
    parameter logic READY_RESET    = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bias_ready,
    input  logic        override,
    input  logic        restart,
    input  logic [15:0] settle_cycles,
    input  logic        search_done,
    input  logic        cal_done,
    input  logic        cal_failed,
    input  logic        loss_event,
    output logic [2:0]  state,
    output logic        override_active,
    output logic        load,
    output logic        clear,
    output logic        search_start,
    output logic        cal_start
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] CAL    = 3'd2;
    localparam logic [2:0] PRESET = 3'd3;
    localparam logic [2:0] RUN    = 3'd4;
    localparam logic [2:0] FAILED = 3'd5;

    logic [1:0]  release_sync;
    logic [1:0]  ready_sync;
    logic        ready;
    logic        bias_lost;
    logic [15:0] settle_count;
    logic        relock;
    logic [2:0]  first_state;

    // Reset release
    // The logic holds its presets on the two clock edges after rst_n rises,
    // so with no settle time the first decision is taken on the third.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // Bias ready
    // The line comes from the analog domain, so it passes two flops. Their
    // reset value is a parameter: the transistor loop runs start with the
    // bias already running and take 1, so that a zero settle starts at once.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ready_sync <= {2{READY_RESET}};
        else
            ready_sync <= {ready_sync[0], bias_ready};
    end

    assign ready       = ready_sync[1];
    assign bias_lost   = !ready && state != SETTLE;
    assign load        = !release_sync[1] || state != RUN;
    // A restart during the settle time waits for its end.
    assign relock      = ready && ((restart && state != SETTLE) || (state == RUN && loss_event));
    assign clear       = relock || bias_lost;
    assign first_state = override ? PRESET : SEARCH;

    // The override bit takes effect at a restart, or while the bias settles,
    // so that the band and gains never change under a running loop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            override_active <= OVERRIDE_RESET;
        else if (state == SETTLE || relock)
            override_active <= override;
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            search_start <= 1'b0;
            cal_start    <= 1'b0;
        end else begin
            search_start <= 1'b0;
            cal_start    <= 1'b0;
            // A loss of the bias leaves any state for the settle, whose
            // count starts again once the bias is ready.
            if (!ready) begin
                state        <= SETTLE;
                settle_count <= '0;
            end else if (relock) begin
                state        <= first_state;
                search_start <= !override;
            end else begin
                case (state)
                    SETTLE:
                        if (settle_count >= settle_cycles) begin
                            state        <= first_state;
                            search_start <= !override;
                        end else begin
                            settle_count <= settle_count + 16'd1;
                        end

                    SEARCH: if (search_done) begin
                        state     <= CAL;
                        cal_start <= 1'b1;
                    end

                    CAL: if (cal_done)
                        state <= cal_failed ? FAILED : PRESET;

                    PRESET: state <= RUN;

                    RUN, FAILED: ;

                    default: state <= SETTLE;
                endcase
            end
        end
    end

endmodule
