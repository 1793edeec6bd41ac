// Ebecal model testbench

`timescale 1ns / 1ps

module ebecal_model_tb;

    localparam real DAC_HALF_NS = 2.0;
    localparam real CAL_HALF_NS = 25.0;
    localparam int  CODES = 1024;
    localparam int  HOLD_CYCLES = 3;
    localparam int  CAL_LIMIT_CYCLES = 256;

    logic       clk_dac = 1'b0;
    logic       clk_cal = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] code = 10'd512;
    logic       cal_done;
    logic       cal_error;
    real        settled_ua;
    real        period_ua;

    bit    dac_running = 1'b0;
    string out_folder;
    int    tone_samples;
    int    tone_cycles;

    ebecal_model dut (.*);

    // clocks; clk_dac stays low until it is started
    always #(CAL_HALF_NS) clk_cal = ~clk_cal;
    always #(DAC_HALF_NS) clk_dac = dac_running ? ~clk_dac : 1'b0;

    // entries of the specification's table: the cumulative error less the endpoint line of the MSB errors
    function automatic logic [111:0] spec_table();
        logic [111:0] entries;
        int sums [16];
        sums[0] = 0;
        for (int m = 1; m < 16; m++) sums[m] = sums[m - 1] + int'(dut.logic_top.ctrl.unit_error[m - 1]);
        for (int m = 0; m < 16; m++) begin
            int entry;
            entry = int'($floor(64.0 + real'(m) * real'(sums[15]) / 15.0 - real'(sums[m])));
            if (entry < 0) entry = 0;
            if (entry > 127) entry = 127;
            entries[m * 7 +: 7] = 7'(entry);
        end
        return entries;
    endfunction

    // hold every code for a few periods and write the level that it settles to
    task automatic sweep(input string name);
        int file;
        file = $fopen({out_folder, "/", name, ".txt"}, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s/%s.txt", out_folder, name);
        for (int value = 0; value < CODES; value++) begin
            @(posedge clk_dac);
            code <= 10'(value);
            repeat (HOLD_CYCLES) @(negedge clk_dac);
            #(DAC_HALF_NS / 2);
            $fdisplay(file, "%0d %.9f", value, settled_ua);
        end
        $fclose(file);
        $display("model_tb: %s sweep of %0d codes written", name, CODES);
    endtask

    initial begin
        int file;
        int cycles;

        if (!$value$plusargs("out=%s", out_folder)) $fatal(1, "model_tb: give +out=FOLDER");
        if (!$value$plusargs("samples=%d", tone_samples)) tone_samples = 4096;
        if (!$value$plusargs("cycles=%d", tone_cycles)) tone_cycles = 163;

        // calibrate with clk_dac stopped
        #(200);
        @(posedge clk_cal);
        #(CAL_HALF_NS / 2) rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < CAL_LIMIT_CYCLES + 8) begin
            @(posedge clk_cal);
            cycles++;
        end
        if (!cal_done) $fatal(1, "model_tb: no cal_done within %0d cycles of clk_cal", cycles);
        $display("cal_error = %0d", cal_error);
        for (int slot = 0; slot < 15; slot++)
            $display("ebecal_unit_error %0d %0d %0d", slot, ebecal_pkg::seq(4'(slot)),
                     dut.logic_top.ctrl.unit_error[slot]);
        for (int m = 0; m < 16; m++) $display("ebecal_table %0d %0d", m, dut.logic_top.ctrl.table_q[m]);

        // static sweeps: the stored table, mid code, the specification's table
        dac_running = 1'b1;
        repeat (4) @(negedge clk_dac);
        sweep("after");
        force dut.logic_top.datapath.table_flat = {16{7'd64}};
        sweep("before");
        force dut.logic_top.datapath.table_flat = spec_table();
        for (int m = 0; m < 16; m++) $display("ebecal_spec_table %0d %0d", m, dut.logic_top.datapath.table_flat[m * 7 +: 7]);
        sweep("spec_table");
        release dut.logic_top.datapath.table_flat;

        // coherent tone, one sample a period, the record taken after one whole record
        file = $fopen({out_folder, "/tone.txt"}, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s/tone.txt", out_folder);
        for (int n = 0; n < 2 * tone_samples; n++) begin
            @(posedge clk_dac);
            code <= 10'($rtoi($floor(511.5 + 511.5 * $sin(2.0 * 3.14159265358979 * tone_cycles * n / tone_samples) + 0.5)));
            @(negedge clk_dac);
            #(DAC_HALF_NS / 2);
            if (n >= tone_samples) $fdisplay(file, "%.9f", period_ua);
        end
        $fclose(file);
        $display("model_tb: tone of %0d samples and %0d cycles written", tone_samples, tone_cycles);
        $finish;
    end

endmodule
