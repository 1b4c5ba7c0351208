// ==============================================================================
// reset_test.sv  Unknown outputs of the logic after reset
// ==============================================================================
`timescale 1ns/1ps

module reset_test;

    logic        ref_clk        = 1'b0;
    logic        div_clk        = 1'b0;
    logic        rst_n          = 1'b1;
    logic        early          = 1'b0;
    logic        bias_ready     = 1'b0;
    logic [4:0]  reg_address    = '0;
    logic        reg_write      = 1'b0;
    logic [23:0] reg_write_data = '0;

    logic [23:0] reg_read_data;
    logic [9:0]  code;
    logic [30:0] unary;
    logic [4:0]  binary;
    logic [4:0]  band;
    logic [1:0]  nsel;
    logic        lock;
    logic        loss;
    logic [3:0]  gear;
    logic        tracking;
    logic        cal_failed;

    mikstrobeclock_logic dut (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .early          (early),
        .div_clk        (div_clk),
        .bias_ready     (bias_ready),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .code           (code),
        .unary          (unary),
        .binary         (binary),
        .band           (band),
        .nsel           (nsel),
        .lock           (lock),
        .loss           (loss),
        .gear           (gear),
        .tracking       (tracking),
        .cal_failed     (cal_failed)
    );

    always #10   ref_clk = ~ref_clk;
    always #10.3 div_clk = ~div_clk;

    // Unknown output bits
    // A bit counts once however often it is unknown. Icarus 13 reports an
    // operand wider than 32 bits as unknown in $isunknown, so bits are
    // compared one at a time.
    logic [84:0]  outputs;
    logic [84:0]  ever_unknown = '0;
    logic [23:0]  read_unknown = '0;

    assign outputs = {code, unary, binary, band, nsel, lock, loss, gear, tracking, cal_failed,
                      reg_read_data};

    task automatic sample();
        for (int i = 0; i < 85; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                ever_unknown[i] = 1'b1;
    endtask

    task automatic sample_registers();
        for (int address = 0; address < 32; address++) begin
            reg_address = 5'(address);
            #0.1;
            for (int i = 0; i < 24; i++)
                if (reg_read_data[i] !== 1'b0 && reg_read_data[i] !== 1'b1)
                    read_unknown[i] = 1'b1;
        end
        reg_address = '0;
    endtask

    int unknown_bits;

    initial begin
        // reset asserted before the first clock edge, sampled while held and after release
        #1 rst_n = 1'b0;
        #1;
        sample();
        sample_registers();
        repeat (4) @(negedge ref_clk) begin
            sample();
            sample_registers();
        end
        rst_n = 1'b1;
        // the bias becomes ready after 40 cycles, so the 512-cycle settle
        // ends and the band search starts inside the sampled span
        repeat (40) begin
            @(negedge ref_clk);
            sample();
        end
        bias_ready = 1'b1;
        repeat (600) begin
            @(negedge ref_clk);
            sample();
        end
        sample_registers();

        unknown_bits = 0;
        for (int i = 0; i < 85; i++)
            unknown_bits += int'(ever_unknown[i]);
        for (int i = 0; i < 24; i++)
            unknown_bits += int'(read_unknown[i]);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
