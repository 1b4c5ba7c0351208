// ==============================================================================
// tb_serial_divider.sv  Quotients of the serial divider for a list of pairs
// ==============================================================================
`timescale 1ns/1ps

module tb_serial_divider;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [47:0] numerator;
    logic [23:0] divisor;
    logic        done;
    logic [23:0] quotient;
    logic        overflow;

    logic [71:0] pairs [0:255];
    int          count;
    string       file;

    serial_divider dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .numerator (numerator),
        .divisor   (divisor),
        .done      (done),
        .quotient  (quotient),
        .overflow  (overflow)
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("pairs=%s", file) || !$value$plusargs("count=%d", count)) begin
            $display("tb_serial_divider: needs +pairs=FILE and +count=N");
            $finish;
        end
        $readmemh(file, pairs, 0, count - 1);
        #12 rst_n = 1'b1;
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            {numerator, divisor} = pairs[i];
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            @(posedge done);
            #1 $display("%0d %0d %0d", i, quotient, overflow);
        end
        $finish;
    end

endmodule
