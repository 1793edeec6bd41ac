// Self-checking testbench of the Ebecal logic
`timescale 1ns / 1ps

module tb_logic;

    localparam int CAL_LIMIT = 256;       // clk_cal cycles from release to cal_done
    localparam int RUN_LIMIT = 5000;      // clk_cal cycles for the whole testbench
    localparam int MID = 64;
    localparam real TIE_UA = 0.01;        // smallest comparator input accepted in a parameter file
    localparam int STREAM = 32;

    logic clk_dac = 1'b0, clk_cal = 1'b0, rst_n = 1'bx, dac_running = 1'b0;
    logic [9:0] code = '0;
    wire cal_done, cal_error;
    real settled_ua, period_ua;

    ebecal_model dut (.clk_dac, .clk_cal, .rst_n, .code, .cal_done, .cal_error, .settled_ua, .period_ua);

    // Keep the clk_dac edges 0.5 ns off the clk_cal edges, so that the cal_done synchroniser has no race.
    initial begin
        #0.5;
        forever #2 clk_dac = dac_running ? ~clk_dac : 1'b0;
    end
    always #25 clk_cal = ~clk_cal;

    int order [15];
    initial order = '{7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0};

    int failures = 0;
    int checks = 0;
    string phase = "start";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", phase, message);
    endtask

    task automatic expect_value(input string what, input logic signed [31:0] got, input logic signed [31:0] want);
        checks++;
        if (got !== want) fail($sformatf("%s is %0d, expected %0d", what, got, want));
    endtask

    task automatic expect_bits(input string what, input logic [14:0] got, input logic [14:0] want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", what, got, want));
    endtask

    task automatic begin_phase(input string name);
        phase = name;
        $display("%s", phase);
    endtask

    task automatic finish_run;
        $display("%0d checks made, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Stop a run that hangs, counted in clk_cal cycles.
    int cal_cycles_total = 0;
    always @(posedge clk_cal) begin
        cal_cycles_total++;
        if (cal_cycles_total > RUN_LIMIT) begin
            fail($sformatf("testbench not finished after %0d clk_cal cycles", RUN_LIMIT));
            finish_run();
        end
    end

    // Parameter file

    real unit_cal_ua [15];
    real ref_cal_ua;
    real caldac_cal_ua [7];
    real cmp_offset_ua;
    string words [32];
    int word_count;

    task automatic split(input string line);
        string word;
        bit comment;
        byte c;
        word = "";
        comment = 1'b0;
        word_count = 0;
        for (int i = 0; i <= line.len(); i++) begin
            c = i < line.len() ? line[i] : " ";
            if (c == "#") comment = 1'b1;
            if (comment || c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
                if (word.len() > 0) begin
                    if (word_count < 32) words[word_count] = word;
                    word_count++;
                end
                word = "";
            end else word = {word, string'(c)};
        end
    endtask

    // Read only the required keys. Any other key belongs to the model and is skipped.
    task automatic read_params(input string path, output bit ok);
        int fd, count, want, scanned;
        string line, rest, key, word;
        real value;
        bit [3:0] seen;
        ok = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail($sformatf("cannot read parameter file %s", path));
            return;
        end
        ok = 1'b1;
        seen = '0;
        while ($fgets(line, fd)) begin
            split(line);
            key = "";
            if (word_count > 0) key = words[0];
            count = word_count - 1;
            // Compare strings with if, because Icarus mismatches a string case item.
            want = -1;
            if (key == "unit_cal_ua") begin
                want = 15;
                seen[0] = 1'b1;
            end else if (key == "ref_cal_ua") begin
                want = 1;
                seen[1] = 1'b1;
            end else if (key == "caldac_cal_ua") begin
                want = 7;
                seen[2] = 1'b1;
            end else if (key == "cmp_offset_ua") begin
                want = 1;
                seen[3] = 1'b1;
            end
            if (want > 0 && count != want) begin
                fail($sformatf("%s has %0d values in %s, expected %0d", key, count, path, want));
                ok = 1'b0;
            end else if (want > 0) begin
                for (int i = 1; i <= count; i++) begin
                    rest = "";
                    word = words[i];
                    scanned = $sscanf(word, "%f%s", value, rest);
                    if (scanned != 1) begin
                        fail($sformatf("%s value '%s' in %s is not a number", key, word, path));
                        ok = 1'b0;
                    end
                    if (key == "unit_cal_ua") unit_cal_ua[i-1] = value;
                    else if (key == "ref_cal_ua") ref_cal_ua = value;
                    else if (key == "caldac_cal_ua") caldac_cal_ua[i-1] = value;
                    else cmp_offset_ua = value;
                end
            end
        end
        $fclose(fd);
        if (seen != 4'hf) begin
            fail($sformatf("%s lacks a required key", path));
            ok = 1'b0;
        end
    endtask

    // Expected calibration

    int expected_trial [15][2][7];
    int expected_result [15][2];
    int expected_error [15];
    int expected_table [16];
    bit expected_clamp;

    task automatic compute_expected(input string path);
        int unit, trial, sum, half;
        string line;
        real bus_u, bus_r, input_ua, margin;
        bit decision, above;

        // Run each SAR trial through the comparator as the model defines it.
        margin = 1.0e9;
        for (int slot = 0; slot < 15; slot++) begin
            unit = order[slot];
            for (int swap = 0; swap < 2; swap++) begin
                trial = MID;
                for (int b = 6; b >= 0; b--) begin
                    expected_trial[slot][swap][6-b] = trial;
                    bus_u = unit_cal_ua[unit];
                    bus_r = ref_cal_ua;
                    for (int i = 0; i < 7; i++)
                        if (trial[i]) bus_u += caldac_cal_ua[i];
                        else          bus_r += caldac_cal_ua[i];
                    input_ua = swap ? bus_r - bus_u + cmp_offset_ua : bus_u - bus_r + cmp_offset_ua;
                    if ((input_ua < 0 ? -input_ua : input_ua) < margin) margin = input_ua < 0 ? -input_ua : input_ua;
                    decision = input_ua > 0.0;
                    above = swap ? !decision : decision;
                    if (above) trial &= ~(1 << b);
                    if (b > 0) trial |= 1 << (b - 1);
                end
                expected_result[slot][swap] = trial;
            end
            expected_error[slot] = 126 - expected_result[slot][0] - expected_result[slot][1];
        end

        // Reject a sample whose comparator input comes near zero, because the model may round differently.
        checks++;
        if (margin < TIE_UA)
            fail($sformatf("%s puts a SAR trial %.4f uA from a tie", path, margin));
        else
            $display("  closest SAR trial %.3f uA from a tie", margin);

        // Build the table from the partial sums
        sum = 0;
        for (int slot = 0; slot < 15; slot++) sum += expected_error[slot];
        half = int'($floor(sum / 2.0));
        expected_clamp = 1'b0;
        sum = 0;
        for (int m = 0; m < 16; m++) begin
            expected_table[m] = MID + half - sum;
            if (expected_table[m] < 0 || expected_table[m] > 127) expected_clamp = 1'b1;
            if (expected_table[m] < 0) expected_table[m] = 0;
            if (expected_table[m] > 127) expected_table[m] = 127;
            if (m < 15) sum += expected_error[m];
        end

        // Print the expected values
        line = "  expected unit errors";
        for (int slot = 0; slot < 15; slot++) line = $sformatf("%s %0d", line, expected_error[slot]);
        $display("%s", line);
        line = "  expected table";
        for (int m = 0; m < 16; m++) line = $sformatf("%s %0d", line, expected_table[m]);
        if (expected_clamp) line = {line, ", clamped"};
        $display("%s", line);
    endtask

    // Calibration monitors

    logic [6:0] seen_trial [15][2][7];
    int trial_count [15][2];
    logic [6:0] seen_result [15][2];
    int result_count [15][2];

    task automatic clear_monitors;
        for (int slot = 0; slot < 15; slot++)
            for (int swap = 0; swap < 2; swap++) begin
                trial_count[slot][swap] = 0;
                result_count[slot][swap] = 0;
            end
    endtask

    function automatic int slot_of(input logic [14:0] select);
        slot_of = -1;
        for (int slot = 0; slot < 15; slot++)
            if (select === 15'(1) << order[slot]) slot_of = slot;
    endfunction

    // Record what the comparator sees when it latches.
    always @(negedge clk_cal)
        if (rst_n && dut.logic_top.cal_mode === 1'b1 && dut.logic_top.ref_on === 1'b1) begin
            int slot, swap;
            slot = slot_of(dut.logic_top.sel);
            swap = dut.logic_top.swap === 1'b1;
            checks++;
            if (slot < 0)
                fail($sformatf("sel %b is not one unit", dut.logic_top.sel));
            else if (trial_count[slot][swap] < 7) begin
                seen_trial[slot][swap][trial_count[slot][swap]] = dut.logic_top.cal_code;
                trial_count[slot][swap]++;
            end else
                trial_count[slot][swap]++;

            // Check the calibration bypass
            expect_bits("therm in calibration", dut.logic_top.therm, '0);
            expect_value("lsb in calibration", dut.logic_top.lsb, 0);
            expect_value("drive_cal in calibration", dut.drive_cal, dut.logic_top.cal_code);
        end

    // Record the code that each search settles on, as the last decision is taken.
    always @(posedge clk_cal)
        if (rst_n && dut.logic_top.ctrl.pending === 1'b1 && dut.logic_top.ctrl.bit_index === 3'd0) begin
            int slot, swap;
            slot = slot_of(dut.logic_top.sel);
            swap = dut.logic_top.swap === 1'b1;
            if (slot >= 0) begin
                seen_result[slot][swap] = dut.logic_top.ctrl.resolved;
                result_count[slot][swap]++;
            end
        end

    // Calibration

    int stored_table [16];
    int stopped_table [16];

    task automatic calibrate(input string path, input bit dac_on);
        bit ok;
        int cycles;

        // Load the sample while reset is held
        rst_n = 1'b0;
        repeat (4) @(posedge clk_cal);
        read_params(path, ok);
        if (!ok) finish_run();
        dut.load_params(path);
        compute_expected(path);
        clear_monitors();
        dac_running = dac_on;
        code = {4'd1, 6'd21};

        // Release between clock edges
        @(posedge clk_cal);
        #7 rst_n = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < CAL_LIMIT + 8) begin
            @(posedge clk_cal);
            cycles++;
            #0.1;
        end
        checks++;
        if (cal_done !== 1'b1 || cycles > CAL_LIMIT)
            fail($sformatf("cal_done not high within %0d clk_cal cycles", CAL_LIMIT));
        else
            $display("  cal_done after %0d clk_cal cycles", cycles);
        check_calibration();
    endtask

    task automatic check_calibration;
        for (int slot = 0; slot < 15; slot++) begin
            for (int swap = 0; swap < 2; swap++) begin
                string name;
                name = $sformatf("slot %0d direct", slot);
                if (swap) name = $sformatf("slot %0d swapped", slot);
                expect_value({name, " trial count"}, trial_count[slot][swap], 7);
                for (int t = 0; t < 7 && t < trial_count[slot][swap]; t++)
                    expect_value($sformatf("%s trial %0d", name, t), seen_trial[slot][swap][t],
                                 expected_trial[slot][swap][t]);
                expect_value({name, " result count"}, result_count[slot][swap], 1);
                if (result_count[slot][swap] > 0)
                    expect_value({name, " SAR result"}, seen_result[slot][swap], expected_result[slot][swap]);
            end
            expect_value($sformatf("unit error of slot %0d", slot),
                         $signed(dut.logic_top.ctrl.unit_error[slot]), expected_error[slot]);
        end
        for (int m = 0; m < 16; m++) begin
            stored_table[m] = dut.logic_top.ctrl.table_q[m];
            expect_value($sformatf("table entry %0d", m), dut.logic_top.ctrl.table_q[m], expected_table[m]);
        end
        expect_value("cal_error", cal_error, expected_clamp);
        expect_value("cal_mode after calibration", dut.logic_top.cal_mode, 0);
    endtask

    // Conversion

    function automatic logic [14:0] therm_pattern(input int level);
        therm_pattern = '0;
        for (int j = 0; j < level; j++) therm_pattern[order[j]] = 1'b1;
    endfunction

    // Check the mid code until cal_done has crossed the two synchroniser stages, then the table entry.
    task automatic check_table_handover;
        int level;
        level = code[9:6];
        expect_value("cal_code right after cal_done", dut.logic_top.cal_code, MID);
        if (!dac_running) begin
            repeat (4) @(posedge clk_cal);
            expect_value("cal_code with clk_dac stopped", dut.logic_top.cal_code, MID);
            @(negedge clk_cal);
            dac_running = 1'b1;
        end
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge clk_dac);
            #0.5;
            expect_value($sformatf("cal_code after clk_dac edge %0d", edge_count), dut.logic_top.cal_code,
                         edge_count < 3 ? MID : expected_table[level]);
            @(negedge clk_dac);
            #1;
            expect_value($sformatf("drive_cal after clk_dac edge %0d", edge_count), dut.drive_cal,
                         edge_count < 3 ? MID : expected_table[level]);
        end
    endtask

    function automatic logic [9:0] stream_code(input int i);
        stream_code = {4'((i * 7) % 16), 6'((i * 37 + 11) % 64)};
    endfunction

    real reference_ua [1024];

    task automatic expect_drivers(input string when, input logic [9:0] taken);
        int level;
        real error_ua;
        level = taken[9:6];
        expect_bits($sformatf("%s: drive_therm for code %0d", when, taken), dut.drive_therm, therm_pattern(level));
        expect_value($sformatf("%s: drive_lsb for code %0d", when, taken), dut.drive_lsb, taken[5:0]);
        expect_value($sformatf("%s: drive_cal for code %0d", when, taken), dut.drive_cal, expected_table[level]);
        error_ua = settled_ua - reference_ua[taken];
        checks++;
        if (error_ua > 1.0e-6 || error_ua < -1.0e-6)
            fail($sformatf("%s: settled_ua for code %0d is %.6f, expected %.6f", when, taken, settled_ua,
                           reference_ua[taken]));
    endtask

    logic [9:0] taken [STREAM + 8];
    int taken_count;

    task automatic check_conversion;
        real step_ua;

        // Hold each code and record the settled output
        for (int i = 0; i < STREAM; i++) begin
            @(posedge clk_dac);
            #1 code = stream_code(i);
            repeat (3) @(posedge clk_dac);
            @(negedge clk_dac);
            #1 reference_ua[code] = settled_ua;
            expect_drivers("held", code);
            // Make sure that settled_ua moves from code to code, or its latency check would pass on a constant.
            if (i > 0) begin
                step_ua = reference_ua[code] - reference_ua[stream_code(i - 1)];
                checks++;
                if (step_ua < 4.0 && step_ua > -4.0)
                    fail($sformatf("settled_ua moves by %.3f uA between codes %0d and %0d", step_ua,
                                   stream_code(i - 1), code));
            end
        end

        // Change the code every cycle and check both sides of each falling edge
        taken[0] = code;
        taken[1] = code;
        taken_count = 2;
        @(posedge clk_dac);
        #1 code = stream_code(0);
        for (int n = 1; n <= STREAM + 2; n++) begin
            @(posedge clk_dac);
            taken[taken_count] = code;
            taken_count++;
            #1 if (n < STREAM) code = stream_code(n);
            #0.75 expect_drivers("before the falling edge", taken[taken_count - 3]);
            #1.25 expect_drivers("after the falling edge", taken[taken_count - 2]);
        end
    endtask

    // Reset

    task automatic check_reset;
        #3.3 rst_n = 1'b0;
        #1;
        expect_value("cal_done in reset", cal_done, 0);
        expect_value("cal_error in reset", cal_error, 0);
        expect_value("cal_code in reset", dut.logic_top.cal_code, MID);
        for (int m = 0; m < 16; m++)
            expect_value($sformatf("table entry %0d in reset", m), dut.logic_top.ctrl.table_q[m], MID);
    endtask

    task automatic compare_tables(input string what);
        for (int m = 0; m < 16; m++)
            expect_value($sformatf("table entry %0d against %s", m, what), stored_table[m], stopped_table[m]);
    endtask

    // Sequence

    string cases = "tests/cases";
    string nominal, overrun;
    int cycles;

    initial begin
        void'($value$plusargs("cases=%s", cases));
        nominal = {cases, "/logic_nominal.txt"};
        overrun = {cases, "/logic_overrun.txt"};

        begin_phase("nominal, clk_dac stopped");
        calibrate(nominal, 1'b0);
        check_table_handover();
        check_conversion();
        for (int m = 0; m < 16; m++) stopped_table[m] = stored_table[m];

        begin_phase("reset in conversion");
        check_reset();

        begin_phase("nominal, clk_dac running");
        calibrate(nominal, 1'b1);
        compare_tables("clk_dac stopped");
        check_table_handover();
        check_conversion();

        begin_phase("reset in the search");
        repeat (4) @(posedge clk_cal);
        rst_n = 1'b0;
        repeat (4) @(posedge clk_cal);
        #7 rst_n = 1'b1;
        repeat (100) @(posedge clk_cal);
        check_reset();

        begin_phase("nominal after a reset in the search");
        calibrate(nominal, 1'b1);
        check_table_handover();

        begin_phase("overrun, clk_dac stopped");
        calibrate(overrun, 1'b0);
        check_table_handover();
        check_conversion();

        begin_phase("reset after a clamped table");
        check_reset();

        begin_phase("reset in the table write");
        repeat (4) @(posedge clk_cal);
        #7 rst_n = 1'b1;
        cycles = 0;
        while (dut.logic_top.ctrl.table_q[7] === 7'(MID) && cycles < CAL_LIMIT) begin
            @(posedge clk_cal);
            cycles++;
            #1;
        end
        checks++;
        if (cycles >= CAL_LIMIT) fail("table entry 7 never written");
        check_reset();

        begin_phase("nominal after a reset in the table write");
        calibrate(nominal, 1'b0);
        compare_tables("the first calibration");
        check_table_handover();

        finish_run();
    end

endmodule
