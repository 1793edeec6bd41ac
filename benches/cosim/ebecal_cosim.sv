// Co-simulation wrapper of the Ebecal logic
`timescale 1ns / 1ps

module ebecal_cosim (
    input  wire [13:0] din,
    output wire [7:0]  dout5,
    output wire [7:0]  dout4,
    output wire [7:0]  dout3,
    output wire [7:0]  dout2,
    output wire [7:0]  dout1,
    output wire [7:0]  dout0
);

    // Byte-wide outputs, because ngspice's Icarus bridge loses or stalls on the upper bits of wider ports.
    // The deck lists every port highest bit first, dout5 first.
    wire [47:0] raw;
    assign {dout5, dout4, dout3, dout2, dout1, dout0} = raw;

    // Hold reset high for the first picosecond, so that a reset input low from time zero still gives the
    // logic's asynchronous reset its falling edge. In silicon the reset acts by level.
    logic boot = 1'b1;
    initial #0.001 boot = 1'b0;
    wire rst_n = din[11] | boot;

    ebecal_logic logic_top (
        .clk_dac(din[13]), .clk_cal(din[12]), .rst_n(rst_n), .cmp(din[10]), .code(din[9:0]),
        .cal_error(raw[47]), .cal_done(raw[46]), .cal_mode(raw[45]), .swap(raw[44]), .ref_on(raw[43]),
        .sel(raw[42:28]), .cal_code(raw[27:21]), .lsb(raw[20:15]), .therm(raw[14:0])
    );

    // Report the unit errors and the stored table once calibration is done, for the linearity testbench.
    always @(posedge raw[46]) begin
        for (int j = 0; j < 15; j++)
            $display("ebecal_unit_error %0d %0d %0d", j, ebecal_pkg::seq(4'(j)), $signed(logic_top.ctrl.unit_error[j]));
        for (int m = 0; m < 16; m++)
            $display("ebecal_table %0d %0d", m, logic_top.ctrl.table_q[m]);
    end

endmodule
