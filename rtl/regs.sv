// ==============================================================================
// regs.sv  Control, override and status registers
// ==============================================================================
`timescale 1ns/1ps

module regs #(
    parameter int          GAIN_WIDTH         = 22,
    parameter logic        OVERRIDE_RESET     = 1'b0,
    parameter logic        SKIP_CAPTURE_RESET = 1'b0,
    parameter logic [1:0]  NSEL_RESET         = 2'd2,
    parameter logic [4:0]  BAND_RESET         = 5'd16,
    parameter logic [23:0] CODE_RESET         = {10'd512, 14'd0},
    parameter logic [21:0] KP_ACQ_RESET       = 22'd1400342,
    parameter logic [21:0] KP_TRACK_RESET     = 22'd2801,
    parameter logic [21:0] KI_TRACK_RESET     = 22'd21,
    parameter logic [23:0] TRACK_GAIN_RESET   = 24'd21475,
    parameter logic [23:0] ACQ_GAIN_RESET     = 24'd10737418,
    parameter logic [7:0]  DWELL_RESET        = 8'd16,
    parameter logic [2:0]  KI_TAPER_RESET     = 3'd3,
    parameter logic [8:0]  LOCK_WINDOW_RESET  = 9'd64,
    parameter logic [8:0]  LOCK_RUN_RESET     = 9'd48,
    parameter logic [7:0]  LOCK_CHANGES_RESET = 8'd6,
    parameter logic [12:0] LOSS_RUN_RESET     = 13'd6000,
    parameter logic [15:0] SETTLE_RESET       = 16'd512
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic [4:0]            address,
    input  logic                  write,
    input  logic [23:0]           write_data,
    output logic [23:0]           read_data,

    output logic                  override,
    output logic                  skip_capture,
    output logic [1:0]            nsel,
    output logic                  restart,
    output logic [4:0]            band_override,
    output logic [23:0]           code_override,
    output logic [GAIN_WIDTH-1:0] kp_acq_override,
    output logic [GAIN_WIDTH-1:0] kp_track_override,
    output logic [GAIN_WIDTH-1:0] ki_track_override,
    output logic [23:0]           track_gain,
    output logic [23:0]           acquisition_gain,
    output logic [7:0]            dwell,
    output logic [2:0]            ki_taper,
    output logic [8:0]            lock_window,
    output logic [8:0]            lock_run,
    output logic [7:0]            lock_changes,
    output logic [12:0]           loss_run,
    output logic [15:0]           settle_cycles,

    input  logic                  lock,
    input  logic                  loss_event,
    output logic                  loss_seen,
    input  logic                  cal_failed,
    input  logic                  cal_alternate,
    input  logic                  tracking,
    input  logic [2:0]            state,
    input  logic [3:0]            gear,
    input  logic [4:0]            band,
    input  logic [23:0]           measured_gain,
    input  logic [GAIN_WIDTH-1:0] kp_acq,
    input  logic [GAIN_WIDTH-1:0] kp_track,
    input  logic [GAIN_WIDTH-1:0] ki_track,
    input  logic [23:0]           integrator_preset,
    input  logic [13:0]           window_count
);

    // Register map
    localparam logic [4:0] CONTROL      = 5'd0;
    localparam logic [4:0] BAND         = 5'd1;
    localparam logic [4:0] CODE         = 5'd2;
    localparam logic [4:0] KP_ACQ       = 5'd3;
    localparam logic [4:0] KP_TRACK     = 5'd4;
    localparam logic [4:0] KI_TRACK     = 5'd5;
    localparam logic [4:0] TRACK_GAIN   = 5'd6;
    localparam logic [4:0] ACQ_GAIN     = 5'd7;
    localparam logic [4:0] DWELL        = 5'd8;
    localparam logic [4:0] LOCK_WINDOW  = 5'd9;
    localparam logic [4:0] LOSS_RUN     = 5'd10;
    localparam logic [4:0] SETTLE       = 5'd11;
    localparam logic [4:0] STATUS       = 5'd12;
    localparam logic [4:0] MEASURED_K   = 5'd13;
    localparam logic [4:0] CAL_KP_TRACK = 5'd14;
    localparam logic [4:0] CAL_KP_ACQ   = 5'd15;
    localparam logic [4:0] CAL_KI_TRACK = 5'd16;
    localparam logic [4:0] CAL_PRESET   = 5'd17;
    localparam logic [4:0] LOSS_COUNT   = 5'd18;
    localparam logic [4:0] COUNT        = 5'd19;
    localparam logic [4:0] LOCK_RUN     = 5'd20;
    localparam logic [4:0] LOCK_CHANGES = 5'd21;
    localparam logic [4:0] KI_TAPER     = 5'd22;

    logic [7:0] loss_count;
    logic [8:0] lock_window_written;
    logic [8:0] lock_run_written;
    logic [7:0] lock_changes_written;
    logic [8:0] changes_ceiling;
    logic [8:0] run_ceiling;

    // Writes
    // A write of CONTROL restarts the sequence when it asks for a restart or
    // changes N. N has three values, so nsel 3 is ignored. DWELL, LOCK_WINDOW
    // and LOSS_RUN keep a floor, because a zero would stall the gears or make
    // every tracking cycle a loss. LOCK_CHANGES keeps a floor of 5, so that
    // the sign changes alone reject a loop that slips twice in a window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            override          <= OVERRIDE_RESET;
            skip_capture      <= SKIP_CAPTURE_RESET;
            nsel              <= NSEL_RESET;
            restart           <= 1'b0;
            band_override     <= BAND_RESET;
            code_override     <= CODE_RESET;
            kp_acq_override   <= GAIN_WIDTH'(KP_ACQ_RESET);
            kp_track_override <= GAIN_WIDTH'(KP_TRACK_RESET);
            ki_track_override <= GAIN_WIDTH'(KI_TRACK_RESET);
            track_gain        <= TRACK_GAIN_RESET;
            acquisition_gain  <= ACQ_GAIN_RESET;
            dwell             <= DWELL_RESET;
            ki_taper          <= KI_TAPER_RESET;
            lock_window_written  <= LOCK_WINDOW_RESET;
            lock_run_written     <= LOCK_RUN_RESET;
            lock_changes_written <= LOCK_CHANGES_RESET;
            loss_run          <= LOSS_RUN_RESET;
            settle_cycles     <= SETTLE_RESET;
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (address)
                    CONTROL: begin
                        override     <= write_data[0];
                        skip_capture <= write_data[4];
                        if (write_data[2:1] != 2'd3)
                            nsel <= write_data[2:1];
                        restart  <= write_data[3] || (write_data[2:1] != nsel && write_data[2:1] != 2'd3);
                    end
                    BAND:        band_override     <= write_data[4:0];
                    CODE:        code_override     <= write_data;
                    KP_ACQ:      kp_acq_override   <= write_data[GAIN_WIDTH-1:0];
                    KP_TRACK:    kp_track_override <= write_data[GAIN_WIDTH-1:0];
                    KI_TRACK:    ki_track_override <= write_data[GAIN_WIDTH-1:0];
                    TRACK_GAIN:  track_gain        <= write_data;
                    ACQ_GAIN:    acquisition_gain  <= write_data;
                    DWELL:       dwell             <= (write_data[7:0] < 8'd1) ? 8'd1 : write_data[7:0];
                    LOCK_WINDOW: lock_window_written <= (write_data[8:0] < 9'd8) ? 9'd8 : write_data[8:0];
                    LOSS_RUN:    loss_run          <= (write_data[12:0] < 13'd16) ? 13'd16 : write_data[12:0];
                    SETTLE:      settle_cycles     <= write_data[15:0];
                    KI_TAPER:    ki_taper          <= write_data[2:0];
                    LOCK_RUN:    lock_run_written  <= write_data[8:0];
                    LOCK_CHANGES: lock_changes_written <= (write_data[7:0] < 8'd5) ? 8'd5 : write_data[7:0];
                    default: ;
                endcase
            end
        end
    end

    // Lock rule in use
    // LOCK_CHANGES is held below LOCK_WINDOW, and LOCK_RUN between 1 and
    // LOCK_WINDOW less LOCK_CHANGES, which a window that passes can hold.
    // The limits apply to the values in use and read back, so the three
    // registers can be written in any order.
    assign lock_window     = lock_window_written;
    assign changes_ceiling = lock_window_written - 9'd1;
    assign lock_changes    = ({1'b0, lock_changes_written} > changes_ceiling) ? 8'(changes_ceiling)
                                                                              : lock_changes_written;
    assign run_ceiling     = lock_window_written - {1'b0, lock_changes};
    assign lock_run        = (lock_run_written < 9'd1) ? 9'd1
                           : (lock_run_written > run_ceiling) ? run_ceiling : lock_run_written;

    // Loss history, cleared by a write of STATUS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_seen  <= 1'b0;
            loss_count <= '0;
        end else if (write && address == STATUS) begin
            loss_seen  <= 1'b0;
            loss_count <= '0;
        end else if (loss_event) begin
            loss_seen  <= 1'b1;
            loss_count <= (loss_count == '1) ? loss_count : loss_count + 8'd1;
        end
    end

    // Reads
    always_comb begin
        case (address)
            CONTROL:      read_data = {19'd0, skip_capture, 1'b0, nsel, override};
            BAND:         read_data = {19'd0, band_override};
            CODE:         read_data = code_override;
            KP_ACQ:       read_data = 24'(kp_acq_override);
            KP_TRACK:     read_data = 24'(kp_track_override);
            KI_TRACK:     read_data = 24'(ki_track_override);
            TRACK_GAIN:   read_data = track_gain;
            ACQ_GAIN:     read_data = acquisition_gain;
            DWELL:        read_data = {16'd0, dwell};
            LOCK_WINDOW:  read_data = {15'd0, lock_window};
            LOSS_RUN:     read_data = {11'd0, loss_run};
            SETTLE:       read_data = {8'd0, settle_cycles};
            STATUS:       read_data = {5'd0, nsel, band, gear, cal_alternate, state, tracking, cal_failed, loss_seen, lock};
            MEASURED_K:   read_data = measured_gain;
            CAL_KP_TRACK: read_data = 24'(kp_track);
            CAL_KP_ACQ:   read_data = 24'(kp_acq);
            CAL_KI_TRACK: read_data = 24'(ki_track);
            CAL_PRESET:   read_data = integrator_preset;
            LOSS_COUNT:   read_data = {16'd0, loss_count};
            COUNT:        read_data = {10'd0, window_count};
            LOCK_RUN:     read_data = {15'd0, lock_run};
            LOCK_CHANGES: read_data = {16'd0, lock_changes};
            KI_TAPER:     read_data = {21'd0, ki_taper};
            default:      read_data = '0;
        endcase
    end

endmodule
