// Ebecal 250 MHz datapath

module ebecal_datapath
    import ebecal_pkg::*;
#(
    parameter int UNITS = 15,
    parameter int CODE_BITS = 7
) (
    input  logic                      clk_dac,
    input  logic                      rst_n,
    input  logic [9:0]                code,
    input  logic                      cal_mode,
    input  logic                      cal_done,
    input  logic [CODE_BITS-1:0]      sar_code,
    input  logic [16*CODE_BITS-1:0]   table_flat,
    output logic [UNITS-1:0]          therm,
    output logic [5:0]                lsb,
    output logic [CODE_BITS-1:0]      cal_code
);
    localparam logic [CODE_BITS-1:0] MID = 7'd64;

    // cal_done into the clk_dac domain
    logic [1:0] done_sync;
    always_ff @(posedge clk_dac or negedge rst_n)
        if (!rst_n) done_sync <= 2'b00;
        else        done_sync <= {done_sync[0], cal_done};
    wire table_valid = done_sync[1];

    // input register
    logic [9:0] code_q;
    always_ff @(posedge clk_dac or negedge rst_n)
        if (!rst_n) code_q <= '0;
        else        code_q <= code;

    // decode in the switching order
    wire [3:0] level = code_q[9:6];
    logic [UNITS-1:0] therm_d;
    always_comb
        for (int j = 0; j < UNITS; j++) therm_d[seq(4'(j))] = (4'(j) < level);

    // one-hot AND-OR read of the table
    function automatic logic [CODE_BITS-1:0] read_table(input logic [3:0] index,
                                                        input logic [16*CODE_BITS-1:0] entries);
        logic [CODE_BITS-1:0] result = '0;
        for (int m = 0; m < 16; m++)
            result |= entries[m*CODE_BITS +: CODE_BITS] & {CODE_BITS{index == 4'(m)}};
        return result;
    endfunction
    wire [CODE_BITS-1:0] entry_d = read_table(level, table_flat);

    // output register beside the drivers
    logic [UNITS-1:0] therm_q;
    logic [5:0] lsb_q;
    logic [CODE_BITS-1:0] cal_q;
    always_ff @(posedge clk_dac or negedge rst_n)
        if (!rst_n) begin
            therm_q <= '0;
            lsb_q   <= '0;
            cal_q   <= MID;
        end else begin
            therm_q <= therm_d;
            lsb_q   <= code_q[5:0];
            cal_q   <= table_valid ? entry_d : MID;
        end

    // calibration bypass: units off the outputs, the SAR code straight through
    assign therm    = cal_mode ? '0 : therm_q;
    assign lsb      = cal_mode ? '0 : lsb_q;
    assign cal_code = cal_mode ? sar_code : cal_q;

endmodule
