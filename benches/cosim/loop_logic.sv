// ==============================================================================
// loop_logic.sv  Loop logic wrapped for ngspice d_cosim
// ==============================================================================
`timescale 1ns/1ps

// Pin order on the d_cosim instance (ivlng gives a port's MSB to its first pin)
//   inputs   bias_ready rst_n early ref_clk div
//   outputs  lock loss gear3..gear0 nsel1 nsel0 band4..band0 binary4..binary0
//            unary30..unary0 code9..code0
//
// The outputs are split into two ports because the Icarus shim carries each
// port in one 32-bit word, and a port wider than 32 bits hangs the run. The
// high port comes first, so the pins follow the 59-bit vector in order.

module loop_logic #(
    parameter int BAND_PRESET       = 16,
    parameter int NSEL_PRESET       = 2,
    parameter int INTEGRATOR_PRESET = 512 * 16384,
    parameter int KP_ACQ            = 1400342,
    parameter int KP_TRACK          = 2801,
    parameter int KI_TRACK          = 21,
    parameter int DWELL             = 8,
    parameter int LOCK_WINDOW       = 64,
    parameter int LOCK_CHANGES      = 6,
    parameter int LOSS_RUN          = 96,
    // 1 for runs that start in lock, where the integrator runs from the
    // first decision
    parameter int SKIP_CAPTURE      = 0,
    // Pins whose analog bridge is inverted, so that each line sits at its
    // reset level in the operating point, before d_cosim's first event
    parameter logic [26:0] INVERT_HIGH  = '0,
    parameter logic [31:0] INVERT_LOW   = '0,
    parameter     TRACE_FILE        = ""
) (
    input  logic [4:0]  pins_in,
    output logic [26:0] pins_out_high,
    output logic [31:0] pins_out_low
);

    logic [9:0]  code;
    logic [30:0] unary;
    logic [4:0]  binary;
    logic [4:0]  band;
    logic [1:0]  nsel;
    logic        lock;
    logic        loss;
    logic [3:0]  gear;

    // The registers come out of reset in override, so the loop starts from
    // the bench's presets at once instead of searching and calibrating. The
    // analog blocks start in their running state, so the bias-ready
    // synchroniser leaves reset high and the zero settle ends at once.
    mikstrobeclock_logic #(
        .GAIN_WIDTH         (22),
        .OVERRIDE_RESET     (1'b1),
        .SKIP_CAPTURE_RESET (1'(SKIP_CAPTURE)),
        .NSEL_RESET         (2'(NSEL_PRESET)),
        .BAND_RESET         (5'(BAND_PRESET)),
        .CODE_RESET         (24'(INTEGRATOR_PRESET)),
        .KP_ACQ_RESET       (22'(KP_ACQ)),
        .KP_TRACK_RESET     (22'(KP_TRACK)),
        .KI_TRACK_RESET     (22'(KI_TRACK)),
        .DWELL_RESET        (8'(DWELL)),
        .LOCK_WINDOW_RESET  (9'(LOCK_WINDOW)),
        .LOCK_CHANGES_RESET (8'(LOCK_CHANGES)),
        .LOSS_RUN_RESET     (13'(LOSS_RUN)),
        .SETTLE_RESET       (16'd0),
        .READY_RESET        (1'b1)
    ) core (
        .ref_clk        (pins_in[1]),
        .rst_n          (pins_in[3]),
        .early          (pins_in[2]),
        .div_clk        (pins_in[0]),
        .bias_ready     (pins_in[4]),
        .reg_address    (5'd0),
        .reg_write      (1'b0),
        .reg_write_data (24'd0),
        .reg_read_data  (),
        .code           (code),
        .unary          (unary),
        .binary         (binary),
        .band           (band),
        .nsel           (nsel),
        .lock           (lock),
        .loss           (loss),
        .gear           (gear),
        .tracking       (),
        .cal_failed     ()
    );

    // Cycle trace for the bench: the decision sampled at each rising edge, and
    // the state 1 ns after it
    int trace;
    initial trace = TRACE_FILE == "" ? 0 : $fopen(TRACE_FILE, "w");

    always @(posedge pins_in[1]) begin : trace_cycle
        logic sampled;
        sampled = pins_in[2];
        #1;
        if (trace != 0) $fdisplay(trace, "%0.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, pins_in[3], sampled,
                  gear, core.loop.kp, core.loop.ki, core.loop.filter.integrator, code, lock, loss);
        if (trace != 0) $fflush(trace);
    end

    assign {pins_out_high, pins_out_low} = {lock, loss, gear, nsel, band, binary, unary, code}
                                         ^ {INVERT_HIGH, INVERT_LOW};

endmodule
