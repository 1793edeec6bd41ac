// Ebecal calibration controller

module ebecal_ctrl
    import ebecal_pkg::*;
#(
    parameter int UNITS = 15,
    parameter int CODE_BITS = 7
) (
    input  logic                          clk_cal,
    input  logic                          rst_n,
    input  logic                          cmp,
    output logic                          cal_mode,
    output logic [UNITS-1:0]              sel,
    output logic                          ref_on,
    output logic                          swap,
    output logic [CODE_BITS-1:0]          sar_code,
    output logic [16*CODE_BITS-1:0]       table_flat,
    output logic                          cal_done,
    output logic                          cal_error
);

    localparam int ERR_BITS = 9;    // d = 126 - s spans -128 .. 126
    localparam int SUM_BITS = 13;   // D_m spans 15 x that
    localparam logic [CODE_BITS-1:0] MID = 7'd64;

    typedef enum logic [1:0] {START, SEARCH, WRITE, DONE} state_t;

    // reset synchroniser, asserted at once, released on the second clock
    logic [1:0] rst_sync;
    always_ff @(posedge clk_cal or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire run_n = rst_sync[1];

    state_t                        state;
    logic [3:0]                    slot;        // position in the switching order
    logic                          orient;      // 0: direct, 1: swapped
    logic [2:0]                    bit_index;   // bit whose trial is on the buses
    logic                          pending;     // a trial waits for its decision
    logic [CODE_BITS-1:0]          first_code;  // result of the direct search
    logic [CODE_BITS-1:0]          last_code;   // result of the swapped search
    logic [3:0]                    last_slot;   // slot whose error is summed in this cycle
    logic                          summing;     // last_code waits to be summed
    logic signed [ERR_BITS-1:0]    unit_error [UNITS];
    logic signed [SUM_BITS-1:0]    total_error; // D_15
    logic signed [SUM_BITS-1:0]    partial;     // D_m while the table is written
    logic [4:0]                    entry;
    logic [CODE_BITS-1:0]          table_q [16];

    // decision of the pending trial: 1 when the unit's bus is above the reference's
    wire above = swap ? ~cmp : cmp;
    wire [CODE_BITS-1:0] trial_bit = CODE_BITS'(1) << bit_index;
    wire [CODE_BITS-1:0] resolved = (pending && above) ? (sar_code & ~trial_bit) : sar_code;

    // centred error of the unit searched last, in LSB/4
    // cmp is valid only 5 ns before the edge that takes the last decision, too late for the sums, so the
    // decision is registered in last_code and summed in the next cycle, while the next search starts.
    wire signed [ERR_BITS-1:0] sum_codes = ERR_BITS'({1'b0, first_code}) + ERR_BITS'({1'b0, last_code});
    wire signed [ERR_BITS-1:0] new_error = ERR_BITS'(126) - sum_codes;
    wire signed [SUM_BITS-1:0] total_now = summing ? total_error + SUM_BITS'(new_error) : total_error;

    // table entry K_m = 64 + floor(D_15 / 2) - D_m, then clamped
    wire signed [SUM_BITS-1:0] half_total = total_now >>> 1;
    wire signed [SUM_BITS-1:0] raw_entry = SUM_BITS'(64) + half_total - partial;
    wire clamp_low  = raw_entry < 0;
    wire clamp_high = raw_entry > 127;
    wire [CODE_BITS-1:0] clamped = clamp_low ? '0 : clamp_high ? '1 : raw_entry[CODE_BITS-1:0];

    always_ff @(posedge clk_cal or negedge run_n) begin
        if (!run_n) begin
            state       <= START;
            slot        <= '0;
            orient      <= 1'b0;
            bit_index   <= 3'd6;
            pending     <= 1'b0;
            first_code  <= '0;
            last_code   <= '0;
            last_slot   <= '0;
            summing     <= 1'b0;
            sar_code    <= MID;
            total_error <= '0;
            partial     <= '0;
            entry       <= '0;
            cal_mode    <= 1'b1;
            sel         <= '0;
            ref_on      <= 1'b0;
            swap        <= 1'b0;
            cal_done    <= 1'b0;
            cal_error   <= 1'b0;
            for (int i = 0; i < UNITS; i++) unit_error[i] <= '0;
            for (int i = 0; i < 16; i++) table_q[i] <= MID;
        end else begin
            // sum the error of the unit searched last
            summing <= 1'b0;
            if (summing) begin
                unit_error[last_slot] <= new_error;
                total_error           <= total_now;
            end

            case (state)
                // route the first unit and the reference to the buses
                START: begin
                    state     <= SEARCH;
                    sel       <= UNITS'(1) << seq(4'd0);
                    ref_on    <= 1'b1;
                    sar_code  <= MID;
                    bit_index <= 3'd6;
                    pending   <= 1'b1;
                end

                // one trial a cycle; the last decision is taken with the next search's first trial
                SEARCH: begin
                    if (bit_index != 0) begin
                        bit_index <= bit_index - 3'd1;
                        sar_code  <= resolved | (trial_bit >> 1);
                    end else if (!orient) begin
                        first_code <= resolved;
                        orient     <= 1'b1;
                        swap       <= 1'b1;
                        bit_index  <= 3'd6;
                        sar_code   <= MID;
                    end else begin
                        last_code        <= resolved;
                        last_slot        <= slot;
                        summing          <= 1'b1;
                        orient           <= 1'b0;
                        swap             <= 1'b0;
                        bit_index        <= 3'd6;
                        sar_code         <= MID;
                        if (slot == 4'(UNITS - 1)) begin
                            state   <= WRITE;
                            sel     <= '0;
                            ref_on  <= 1'b0;
                            pending <= 1'b0;
                            entry   <= '0;
                            partial <= '0;
                        end else begin
                            slot <= slot + 4'd1;
                            sel  <= UNITS'(1) << seq(slot + 4'd1);
                        end
                    end
                end

                // K_0 .. K_15 in switching order
                WRITE: begin
                    table_q[entry[3:0]] <= clamped;
                    if (clamp_low || clamp_high) cal_error <= 1'b1;
                    if (entry != 5'd15) partial <= partial + SUM_BITS'(unit_error[entry[3:0]]);
                    if (entry == 5'd15) begin
                        state    <= DONE;
                        cal_mode <= 1'b0;
                        cal_done <= 1'b1;
                    end
                    entry <= entry + 5'd1;
                end

                default: ;
            endcase
        end
    end

    for (genvar i = 0; i < 16; i++) begin : g_table
        assign table_flat[i*CODE_BITS +: CODE_BITS] = table_q[i];
    end

endmodule
