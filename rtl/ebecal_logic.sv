// Ebecal logic top

module ebecal_logic (
    input  logic        clk_dac,
    input  logic        clk_cal,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic [9:0]  code,
    output logic [14:0] therm,
    output logic [5:0]  lsb,
    output logic [6:0]  cal_code,
    output logic [14:0] sel,
    output logic        ref_on,
    output logic        swap,
    output logic        cal_mode,
    output logic        cal_done,
    output logic        cal_error
);

    logic [6:0]   sar_code;
    logic [111:0] table_flat;

    ebecal_ctrl ctrl (
        .clk_cal, .rst_n, .cmp, .cal_mode, .sel, .ref_on, .swap, .sar_code,
        .table_flat, .cal_done, .cal_error
    );

    ebecal_datapath datapath (
        .clk_dac, .rst_n, .code, .cal_mode, .cal_done, .sar_code, .table_flat,
        .therm, .lsb, .cal_code
    );

endmodule
