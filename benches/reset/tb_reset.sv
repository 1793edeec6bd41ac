// Reset test of the Ebecal logic
`timescale 1ns / 1ps

module tb_reset;

    logic clk_dac = 1'b0, clk_cal = 1'b0, rst_n = 1'bx, cmp = 1'b0;
    logic [9:0] code = '0;
    wire [14:0] therm, sel;
    wire [5:0] lsb;
    wire [6:0] cal_code;
    wire ref_on, swap, cal_mode, cal_done, cal_error;

    ebecal_logic dut (.*);

    always #2 clk_dac = ~clk_dac;
    always #25 clk_cal = ~clk_cal;

    wire [47:0] outputs = {cal_error, cal_done, cal_mode, swap, ref_on, sel, cal_code, lsb, therm};
    integer unknown = 0;

    // count output bits that are X or Z
    task automatic check(input string when);
        integer count = 0;
        for (int i = 0; i < 48; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        $display("%s: %0d unknown output bits", when, count);
        unknown += count;
    endtask

    initial begin
        // reset from power-up: the pin settles low before any clock edge, inputs stay unknown
        code = 'x;
        cmp = 1'bx;
        #0.5 rst_n = 1'b0;
        #0.5 check("reset asserted");
        #199 check("after 4 clk_cal cycles in reset");

        // run with known inputs, then assert reset again mid-calibration
        code = 10'd512;
        cmp = 1'b0;
        rst_n = 1'b1;
        repeat (40) @(posedge clk_cal) cmp <= $urandom_range(0, 1);
        #3 rst_n = 1'b0;
        #1 check("reset asserted during calibration");
        #100 rst_n = 1'b1;
        repeat (260) @(posedge clk_cal) cmp <= $urandom_range(0, 1);
        check("after a calibration");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
