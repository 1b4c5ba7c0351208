// ==============================================================================
// unit_test.sv  Loop logic unit tests for Icarus
// ==============================================================================
`timescale 1ns/1ps

module unit_test;

    // ==========================================================================
    // Plan values
    // ==========================================================================
    localparam int  UNIT          = 16384;
    localparam real GAIN_PER_FREQ = 1.17e-4;
    localparam int  KP_ACQ        = 1400342;
    localparam int  KP_TRACK      = 3361;
    localparam int  KI_TRACK      = 26;
    localparam int  PLAN_STEPS    = 9;

    // ==========================================================================
    // Device under test
    // ==========================================================================
    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        early   = 1'b0;

    logic [4:0]  band_preset;
    logic [1:0]  nsel_preset;
    logic [23:0] integrator_preset;
    logic [21:0] kp_acq;
    logic [21:0] kp_track;
    logic [21:0] ki_track;
    logic [7:0]  dwell;
    logic [2:0]  ki_taper;
    logic [8:0]  lock_window;
    logic [8:0]  lock_run;
    logic [7:0]  lock_changes;
    logic [8:0]  loss_run;

    logic [9:0]  code;
    logic [30:0] unary;
    logic [4:0]  binary;
    logic [4:0]  band;
    logic [1:0]  nsel;
    logic        lock;
    logic        loss;
    logic [3:0]  gear;
    logic        tracking;

    logic [4:0]  reg_address    = '0;
    logic        reg_write      = 1'b0;
    logic [23:0] reg_write_data = '0;

    // Override from reset, with a settle time in which the presets are written
    mikstrobeclock_logic #(
        .OVERRIDE_RESET (1'b1),
        .SETTLE_RESET   (16'd16)
    ) dut (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .early          (early),
        .div_clk        (ref_clk),
        .bias_ready     (1'b1),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (),
        .code           (code),
        .unary          (unary),
        .binary         (binary),
        .band           (band),
        .nsel           (nsel),
        .lock           (lock),
        .loss           (loss),
        .gear           (gear),
        .tracking       (tracking),
        .cal_failed     ()
    );

    always #10 ref_clk = ~ref_clk;

    int cycle_count = 0;
    always @(posedge ref_clk) cycle_count++;

    wire [23:0] integrator = dut.loop.filter.integrator;
    wire [21:0] kp         = dut.loop.kp;
    wire [21:0] ki         = dut.loop.ki;
    wire        capturing  = dut.loop.gears.capturing;

    // ==========================================================================
    // Checking
    // ==========================================================================
    int  checks        = 0;
    int  failures      = 0;
    int  unknown_count = 0;
    int  decode_errors = 0;
    bit  monitor_on    = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL  %s", what);
        end
    endtask

    function automatic logic [30:0] thermometer(input logic [4:0] msbs);
        for (int i = 0; i < 31; i++)
            thermometer[i] = msbs > 5'(i);
    endfunction

    // Outputs and DAC lines on every cycle
    // The XOR reduction finds X and Z because $isunknown in Icarus 13 reports
    // every operand wider than 32 bits as unknown.
    always @(negedge ref_clk) begin
        if (monitor_on) begin
            if ((^{code, unary, binary, band, nsel, lock, loss, gear, tracking}) === 1'bx)
                unknown_count++;
            if (unary !== thermometer(code[9:5]) || binary !== code[4:0])
                decode_errors++;
        end
    end

    function automatic real lsb(input longint units);
        return real'(units) / UNIT;
    endfunction

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    task automatic use_defaults();
        band_preset       = 5'd16;
        nsel_preset       = 2'd2;
        integrator_preset = 24'(512 * UNIT);
        kp_acq            = 22'(KP_ACQ);
        kp_track          = 22'(KP_TRACK);
        ki_track          = 22'(KI_TRACK);
        dwell             = 8'd16;
        ki_taper          = 3'd3;
        lock_window       = 9'd64;
        lock_run          = 9'd60;
        lock_changes      = 8'd10;
        loss_run          = 9'd96;
    endtask

    task automatic write_register(input logic [4:0] address, input logic [23:0] value);
        reg_address    = address;
        reg_write_data = value;
        reg_write      = 1'b1;
        @(negedge ref_clk);
        reg_write      = 1'b0;
    endtask

    bit skip_capture = 0;

    // Returns one cycle before the first decision edge
    task automatic apply_reset();
        @(negedge ref_clk);
        #3 rst_n = 1'b0;
        #1;
        check(code === 10'd512 && unary === 31'h0000FFFF && binary === 5'd0
              && band === 5'd16 && nsel === 2'd2 && lock === 1'b0 && loss === 1'b0
              && gear === 4'd0 && tracking === 1'b0,
              "asynchronous reset values");
        repeat (2) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
        write_register(5'd1, 24'(band_preset));
        write_register(5'd2, integrator_preset);
        write_register(5'd3, 24'(kp_acq));
        write_register(5'd4, 24'(kp_track));
        write_register(5'd5, 24'(ki_track));
        write_register(5'd8, 24'(dwell));
        write_register(5'd22, 24'(ki_taper));
        write_register(5'd9, 24'(lock_window));
        write_register(5'd20, 24'(lock_run));
        write_register(5'd21, 24'(lock_changes));
        write_register(5'd10, 24'(loss_run));
        if (skip_capture)
            write_register(5'd0, 24'h15);
        do begin
            @(posedge ref_clk);
            #1;
        end while (dut.control.state != 3'd4);
        monitor_on = 1;
        check(integrator === integrator_preset, "integrator preset loaded");
        check(band === band_preset && nsel === nsel_preset, "band and nsel presets loaded");
        check(code === ((integrator_preset > 24'hFFC000) ? 10'd1023 : integrator_preset[23:14]),
              "code follows the preset during load");
    endtask

    // One decision, sampled on the next rising edge
    task automatic decide(input logic value);
        early = value;
        @(posedge ref_clk);
        #1;
    endtask

    task automatic decide_run(input logic value, input int count);
        repeat (count) decide(value);
    endtask

    task automatic decide_alternating(input int count);
        for (int i = 0; i < count; i++)
            decide(!early);
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================
    task automatic case_first_decision();
        $display("\n-- first decision and loop delay");
        use_defaults();
        kp_acq = 22'(16 * UNIT);
        dwell  = 8'd255;
        apply_reset();
        check(code === 10'd512 && ki === '0 && capturing === 1'b1,
              "code 512 and Ki held before the first decision");

        decide(1'b0);
        check(integrator === 24'(512 * UNIT) && code === 10'd528,
              $sformatf("late decision gives code 528 on the sampling edge (got %0d)", code));

        decide(1'b1);
        check(integrator === 24'(512 * UNIT) && code === 10'd496 && ki === 22'(UNIT),
              $sformatf("early decision gives code 496 and ends the capture (got %0d)", code));

        decide(1'b0);
        check(integrator === 24'(513 * UNIT) && code === 10'd529,
              $sformatf("late decision after the capture gives code 529 (got %0d)", code));

        decide(1'b1);
        check(integrator === 24'(512 * UNIT) && code === 10'd496,
              $sformatf("early decision after the capture gives code 496 (got %0d)", code));

        // CONTROL bit 4 skips the capture, so Ki acts from the first decision
        skip_capture = 1;
        apply_reset();
        skip_capture = 0;
        check(ki === 22'(UNIT) && capturing === 1'b0, "capture skipped: Ki set at the load");
        decide(1'b0);
        check(integrator === 24'(513 * UNIT) && code === 10'd529,
              $sformatf("capture skipped: first late decision gives code 529 (got %0d)", code));
    endtask

    task automatic case_capture(input logic first);
        logic [9:0]  held_code;
        logic [9:0]  end_code;
        logic [23:0] moved;
        bit          held;
        string       order;

        order = first ? "early" : "late";
        $display("\n-- phase capture, first run %s", order);
        use_defaults();
        kp_acq = 22'(16 * UNIT);
        dwell  = 8'd4;
        apply_reset();
        held_code = first ? 10'd496 : 10'd528;
        end_code  = first ? 10'd528 : 10'd496;

        held = 1;
        for (int n = 0; n < 20; n++) begin
            decide(first);
            if (integrator !== 24'(512 * UNIT) || ki !== '0 || gear !== 4'd0 || code !== held_code
                || capturing !== 1'b1)
                held = 0;
        end
        check(held, $sformatf("Ki 0, integrator still and code %0d through a run of 20", held_code));

        decide(!first);
        check(capturing === 1'b0 && kp === 22'(16 * UNIT) && ki === 22'(UNIT) && code === end_code
              && integrator === 24'(512 * UNIT),
              $sformatf("first sign change ends the capture with Ki = Kp/16 (code %0d)", code));

        decide_run(!first, 3);
        moved = first ? 24'(515 * UNIT) : 24'(509 * UNIT);
        check(gear === 4'd0 && ki === 22'(UNIT) && integrator === moved,
              $sformatf("integrator moves one LSB per decision after the capture (got %0d units)", integrator));
        decide(!first);
        moved = first ? 24'(516 * UNIT) : 24'(508 * UNIT);
        check(gear === 4'd1 && kp === 22'(8 * UNIT) && ki === 22'(UNIT / 2) && integrator === moved,
              "gear 1 one dwell of 4 after the capture");
    endtask

    task automatic case_integrator_step(input int ki_units, input int cycles);
        logic [23:0] start;
        bit          exact;

        $display("\n-- integrator step with Ki = %0d units", ki_units);
        use_defaults();
        kp_acq   = '0;
        kp_track = '0;
        ki_track = 22'(ki_units);
        dwell    = 8'd1;
        loss_run = 9'd511;
        apply_reset();
        decide(1'b1);
        decide(1'b0);
        check(capturing === 1'b0 && tracking === 1'b0 && integrator === 24'(512 * UNIT),
              "capture ends on the first sign change");
        decide(1'b0);
        check(tracking === 1'b1 && ki === 22'(ki_units), "tracking gear after one dwell of 1");

        start = integrator;
        exact = 1;
        for (int n = 1; n <= cycles; n++) begin
            decide(1'b0);
            if (integrator !== start + 24'(n * ki_units))
                exact = 0;
        end
        $display("   %0d late decisions: %0d units (%.10f LSB), expected %0d units (%.10f LSB)",
                 cycles, integrator - start, lsb(integrator - start),
                 cycles * ki_units, lsb(cycles * ki_units));
        check(exact, $sformatf("every late decision adds exactly %0d units", ki_units));

        start = integrator;
        for (int n = 1; n <= cycles / 2; n++) begin
            decide(1'b1);
            if (integrator !== start - 24'(n * ki_units))
                exact = 0;
        end
        check(exact, $sformatf("every early decision removes exactly %0d units", ki_units));
    endtask

    task automatic case_sigma_delta_average(input int value_units);
        longint sum;
        int     floor_code;
        int     expected_units;
        real    average;
        real    expected;
        bit     two_level;

        use_defaults();
        kp_acq            = '0;
        kp_track          = '0;
        ki_track          = '0;
        integrator_preset = 24'(value_units);
        apply_reset();

        expected_units = (value_units > 1023 * UNIT) ? 1023 * UNIT : value_units;
        expected       = lsb(expected_units);
        floor_code     = expected_units / UNIT;
        sum            = 0;
        two_level      = 1;
        for (int n = 0; n < 1024; n++) begin
            decide(!early);
            sum += code;
            if (code != floor_code && code != floor_code + 1)
                two_level = 0;
        end
        average = real'(sum) / 1024.0;
        $display("   preset %12.6f  average over 1024 cycles %12.6f  error %9.6f",
                 lsb(value_units), average, average - expected);
        check(average - expected <= 1.0 / 1024 && expected - average <= 1.0 / 1024,
              $sformatf("average code for %.6f within 1/1024", lsb(value_units)));
        check(two_level, $sformatf("code for %.6f stays on its two nearest codes", lsb(value_units)));
    endtask

    task automatic case_saturation();
        logic [9:0] previous;
        bit         monotonic;

        $display("\n-- saturation at both DAC ends");
        use_defaults();
        kp_acq            = 22'(64 * UNIT);
        dwell             = 8'd255;
        integrator_preset = 24'(3 * UNIT);
        apply_reset();
        decide(1'b0);
        decide(1'b1);
        check(integrator === 24'(3 * UNIT) && ki === 22'(4 * UNIT) && code === 10'd0,
              $sformatf("capture ends with the integrator at 3 LSB and code 0 (got %0d)", code));
        previous  = code;
        monotonic = 1;
        for (int n = 0; n < 40; n++) begin
            decide(1'b1);
            if (code > previous)
                monotonic = 0;
            previous = code;
        end
        check(monotonic, "code never rises under early decisions at the bottom");
        check(integrator === 24'd0 && code === 10'd0,
              $sformatf("integrator and code held at 0 (got %0d units, code %0d)", integrator, code));
        decide(1'b0);
        check(integrator === 24'(4 * UNIT) && code === 10'd68,
              $sformatf("first late decision from 0 gives code 68 (got %0d)", code));

        integrator_preset = 24'(1020 * UNIT);
        apply_reset();
        decide(1'b1);
        decide(1'b0);
        check(integrator === 24'(1020 * UNIT) && ki === 22'(4 * UNIT) && code === 10'd1023,
              $sformatf("capture ends with the integrator at 1020 LSB and code 1023 (got %0d)", code));
        previous  = code;
        monotonic = 1;
        for (int n = 0; n < 40; n++) begin
            decide(1'b0);
            if (code < previous)
                monotonic = 0;
            previous = code;
        end
        check(monotonic, "code never falls under late decisions at the top");
        check(integrator === 24'hFFFFFF && code === 10'd1023,
              $sformatf("integrator held at 1023+16383/16384 and code at 1023 (got %h, %0d)",
                        integrator, code));
        decide(1'b1);
        check(code === 10'd955 || code === 10'd956,
              $sformatf("first early decision from the top gives code 955 or 956 (got %0d)", code));
    endtask

    task automatic case_gear_schedule(input int dwell_cycles, input int taper, input bit print_table);
        longint expected_kp;
        longint expected_ki;
        int     steps;
        int     cycle;
        int     halvings;
        logic [3:0] last_gear;

        $display("\n-- gear schedule, dwell %0d, Ki taper %0d", dwell_cycles, taper);
        use_defaults();
        dwell    = 8'(dwell_cycles);
        ki_taper = 3'(taper);
        apply_reset();
        check(kp === 22'(KP_ACQ) && ki === '0, "acquisition Kp with Ki held for the capture");
        decide_alternating(2);
        check(capturing === 1'b0 && gear === 4'd0, "capture ends after one decision of each sign");

        // Cycles count from the end of the capture
        expected_kp = KP_ACQ;
        expected_ki = KP_ACQ / 16;
        steps       = 0;
        halvings    = 0;
        cycle       = 0;
        last_gear   = gear;
        if (print_table) begin
            $display("   step  gear  cycle   Kp units    Kp LSB   Kp K/f   Ki units    Ki LSB  Kp/Ki");
            $display("   %4d  %4d  %5d  %9d  %8.4f  %7.3e  %8d  %8.5f  %5.1f",
                     steps, gear, cycle, kp, lsb(kp), lsb(kp) * GAIN_PER_FREQ,
                     ki, lsb(ki), real'(kp) / real'(ki));
        end
        check(kp === 22'(expected_kp) && ki === 22'(expected_ki), "acquisition gains");

        while (!tracking && cycle < 20 * dwell_cycles) begin
            check(lock === 1'b0, "no lock while shifting");
            decide_alternating(1);
            cycle++;
            if (gear !== last_gear) begin
                steps++;
                if ((expected_kp >> 1) > KP_TRACK && steps < 15) begin
                    expected_kp = expected_kp >> 1;
                    if (expected_kp <= (longint'(KP_TRACK) << taper))
                        expected_ki = (expected_ki >> 2) < KI_TRACK ? KI_TRACK : expected_ki >> 2;
                    else
                        expected_ki = expected_kp >> 4;
                    halvings++;
                end else begin
                    expected_kp = KP_TRACK;
                    expected_ki = KI_TRACK;
                end
                if (print_table)
                    $display("   %4d  %4d  %5d  %9d  %8.4f  %7.3e  %8d  %8.5f  %5.1f",
                             steps, gear, cycle, kp, lsb(kp), lsb(kp) * GAIN_PER_FREQ,
                             ki, lsb(ki), real'(kp) / real'(ki));
                check(gear === 4'(steps), $sformatf("gear index %0d", steps));
                check(cycle == steps * dwell_cycles, $sformatf("step %0d after %0d cycles", steps, cycle));
                check(kp === 22'(expected_kp) && ki === 22'(expected_ki),
                      $sformatf("gains at step %0d", steps));
                check(tracking === (expected_kp == KP_TRACK), $sformatf("tracking flag at step %0d", steps));
                last_gear = gear;
            end
        end
        $display("   %0d halvings and one final step, %0d steps in %0d cycles", halvings, steps, cycle);
        check(steps == PLAN_STEPS && cycle == PLAN_STEPS * dwell_cycles,
              $sformatf("plan gains shift in %0d steps of %0d cycles", PLAN_STEPS, dwell_cycles));

        decide_alternating(3 * dwell_cycles);
        check(gear === 4'(PLAN_STEPS) && tracking === 1'b1 && kp === 22'(KP_TRACK)
              && ki === 22'(KI_TRACK), "tracking gear is held");
    endtask

    // Window of 64 decisions: the first repeats the last one, then changes
    // sign changes, then one run to the end
    task automatic decide_changes(input int changes);
        decide(early);
        decide_alternating(changes);
        decide_run(early, 63 - changes);
    endtask

    task automatic wait_for_tracking(output int cycles);
        cycles = 0;
        while (!tracking && cycles < 1000) begin
            decide_alternating(1);
            cycles++;
        end
    endtask

    task automatic case_lock_and_loss();
        int cycles;
        int tracking_cycle;

        $display("\n-- lock and loss, dwell 8, window 64, lock run 60, 10 sign changes, loss run 96");
        use_defaults();
        dwell = 8'd8;
        apply_reset();
        decide_alternating(2);
        check(capturing === 1'b0, "capture ends after one decision of each sign");
        wait_for_tracking(cycles);
        check(cycles == 72, $sformatf("tracking 72 cycles after the capture (got %0d)", cycles));
        check(lock === 1'b0, "no lock at the last shift step");

        tracking_cycle = cycle_count;
        decide_changes(9);
        check(lock === 1'b0, "window with 9 sign changes does not lock");
        decide_alternating(2);
        decide_run(!early, 61);
        decide(!early);
        decide_alternating(10);
        decide_run(early, 52);
        check(lock === 1'b0, "no lock before the window that starts after a run of 61 ends");
        decide(early);
        check(lock === 1'b0, "no lock while the run at the window's end goes on");
        decide(!early);
        check(lock === 1'b1, "window with 10 sign changes and a run of 54 locks when that run ends");
        $display("   lock %0d cycles after the last shift step", cycle_count - tracking_cycle);

        decide_run(1'b1, 32);
        decide_alternating(4);
        decide_run(1'b0, 95);
        check(lock === 1'b1 && loss === 1'b0, "runs of 32 and 95 keep lock");

        decide_alternating(4);
        decide_run(!early, 95);
        check(loss === 1'b0, "no loss after 95 equal decisions");
        decide(early);
        check(loss === 1'b1 && lock === 1'b0, "loss and lock dropped on the 96th equal decision");
        check(gear === 4'd0 && tracking === 1'b0 && kp === 22'(KP_ACQ) && ki === '0 && capturing === 1'b1,
              "loss restarts the acquisition gear and the capture");

        wait_for_tracking(cycles);
        check(cycles == 75,
              $sformatf("relock takes a reload cycle, a two-cycle capture and the 72-cycle shift (got %0d)", cycles));
        decide_alternating(65);
        check(lock === 1'b1 && loss === 1'b1, "relock asserts lock and keeps loss");
        decide_alternating(200);
        check(lock === 1'b1 && loss === 1'b1, "loss stays set until reset");

        apply_reset();
        check(loss === 1'b0 && lock === 1'b0, "reset clears loss");
    endtask

    task automatic case_loss_before_lock();
        $display("\n-- loss armed from the last shift step");
        use_defaults();
        apply_reset();
        decide(1'b1);
        decide_run(1'b0, 145);
        check(tracking === 1'b1 && loss === 1'b0, "long run during the shift raises no loss");
        decide(1'b0);
        check(loss === 1'b1 && tracking === 1'b0, "run still going when tracking starts gives loss");

        use_defaults();
        dwell = 8'd8;
        apply_reset();
        decide_alternating(74);
        check(tracking === 1'b1, "tracking reached two capture cycles and 72 shift cycles after release");
        decide_run(!early, 95);
        check(loss === 1'b0, "95 equal decisions in tracking before lock");
        decide(early);
        check(loss === 1'b1, "96 equal decisions in tracking before lock give loss");
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    initial begin
        use_defaults();

        case_first_decision();
        case_capture(1'b1);
        case_capture(1'b0);
        case_integrator_step(1, 300);
        case_integrator_step(KI_TRACK, 400);

        $display("\n-- sigma-delta average");
        case_sigma_delta_average(511 * UNIT + UNIT / 4);
        case_sigma_delta_average(511 * UNIT);
        case_sigma_delta_average(UNIT / 2);
        case_sigma_delta_average(1022 * UNIT + 3 * UNIT / 4);
        case_sigma_delta_average(300 * UNIT + 4915);
        case_sigma_delta_average(100 * UNIT + 5);
        case_sigma_delta_average(1023 * UNIT + UNIT / 2);

        case_saturation();
        case_gear_schedule(16, 3, 1);
        case_gear_schedule(8, 0, 0);
        case_gear_schedule(4, 7, 1);
        case_lock_and_loss();
        case_loss_before_lock();

        $display("\n-- outputs on every cycle after the first reset");
        check(unknown_count == 0, $sformatf("no X or Z on any output (%0d cycles with X/Z)", unknown_count));
        check(decode_errors == 0, $sformatf("unary and binary match code (%0d mismatches)", decode_errors));

        $display("\nunit_test: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
