// Ebecal real-number model

`timescale 1ns / 1ps

module ebecal_model (
    input  logic       clk_dac,
    input  logic       clk_cal,
    input  logic       rst_n,
    input  logic [9:0] code,
    output logic       cal_done,
    output logic       cal_error,
    output real        settled_ua,
    output real        period_ua
);

    localparam int UNITS = 15;
    localparam int LEGS = 6;
    localparam int CAL_BITS = 7;

    // parameters of one sample, currents in uA
    // Required: unit_cal_ua, ref_cal_ua, caldac_cal_ua, cmp_offset_ua. Every other key is optional, and its
    // default is ideal: a cell in conversion carries its calibration current at every output level, leg j
    // carries ref_cal_ua * 2^j / 64, the dump leg ref_cal_ua / 64, and the output settles at once.
    real unit_cal_ua [UNITS];
    real ref_cal_ua;
    real caldac_cal_ua [CAL_BITS];
    real cmp_offset_ua;
    // transient threshold less the DC crossing, in bus_u - bus_r, direct and swapped
    real cmp_dynamic_ua [2];
    real unit_conv_ua [UNITS];      // on an output drop_high_v below vdda
    real unit_conv_low_ua [UNITS];  // on an output drop_low_v below vdda
    real leg_conv_ua [LEGS];
    real leg_conv_low_ua [LEGS];
    real caldac_conv_ua [CAL_BITS];
    real caldac_conv_low_ua [CAL_BITS];
    real ref_conv_ua;               // all seven legs on one output at drop_high_v, gives the dump leg
    real drop_high_v;
    real drop_low_v;
    real load_ohm;
    // settling deficit of a cell's step: the area between the ideal step at the falling edge of clk_dac
    // and the output over the period that follows, over the step's height
    real unit_on_ns;
    real unit_off_ns;
    real binary_on_ns;
    real binary_off_ns;
    real glitch_pvs;                // midcode glitch area, printed only
    int  array_extracted;
    int  step_extracted;
    real dump_ua;
    bit  loaded = 1'b0;
    string required [4] = '{"unit_cal_ua", "ref_cal_ua", "caldac_cal_ua", "cmp_offset_ua"};
    string seen_keys [$];
    string single_keys [11] = '{"ref_cal_ua", "cmp_offset_ua", "ref_conv_ua", "load_ohm", "unit_on_ns", "unit_off_ns",
                                "binary_on_ns", "binary_off_ns", "glitch_pvs", "array_extracted", "step_extracted"};
    // The parser's queues live here, because Icarus 13 crashes on a queue local to an automatic task.
    string words [$];
    real   values [$];

    // project logic
    logic        cmp;
    logic [14:0] therm;
    logic [5:0]  lsb;
    logic [6:0]  cal_code;
    logic [14:0] sel;
    logic        ref_on;
    logic        swap;
    logic        cal_mode;

    // driver states after retiming
    logic [14:0] drive_therm = '0;
    logic [5:0]  drive_lsb = '0;
    logic [6:0]  drive_cal = 7'd64;

    ebecal_logic logic_top (
        .clk_dac, .clk_cal, .rst_n, .cmp, .code, .therm, .lsb, .cal_code, .sel, .ref_on, .swap,
        .cal_mode, .cal_done, .cal_error
    );

    // parameter file
    task automatic fail_load(input string path, input int line_number, input string message);
        $fatal(1, "ebecal_model: %s line %0d: %s", path, line_number, message);
    endtask

    // values a key takes; Icarus compares strings with == but not in a case statement
    function automatic int expected_count(input string key);
        if (key == "unit_cal_ua" || key == "unit_conv_ua" || key == "unit_conv_low_ua") return UNITS;
        if (key == "leg_conv_ua" || key == "leg_conv_low_ua") return LEGS;
        if (key == "caldac_cal_ua" || key == "caldac_conv_ua" || key == "caldac_conv_low_ua") return CAL_BITS;
        if (key == "conv_drop_v" || key == "cmp_dynamic_ua") return 2;
        foreach (single_keys[i]) if (key == single_keys[i]) return 1;
        return 0;
    endfunction

    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit was_seen(input string key);
        foreach (seen_keys[i]) if (seen_keys[i] == key) return 1'b1;
        return 1'b0;
    endfunction

    // Icarus's $sscanf can take a character from the open file when a trailing %s finds nothing, so the
    // characters of a value are checked here instead.
    function automatic bit is_number(input string word);
        bit digits = 1'b0;
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] >= "0" && word[i] <= "9") digits = 1'b1;
            else if (!(word[i] == "." || word[i] == "-" || word[i] == "+" || word[i] == "e" || word[i] == "E"))
                return 1'b0;
        end
        return digits;
    endfunction

    task automatic assign_key(input string key);
        if (key == "unit_cal_ua")        foreach (unit_cal_ua[i]) unit_cal_ua[i] = values[i];
        if (key == "ref_cal_ua")         ref_cal_ua = values[0];
        if (key == "caldac_cal_ua")      foreach (caldac_cal_ua[i]) caldac_cal_ua[i] = values[i];
        if (key == "cmp_offset_ua")      cmp_offset_ua = values[0];
        if (key == "cmp_dynamic_ua")     foreach (cmp_dynamic_ua[i]) cmp_dynamic_ua[i] = values[i];
        if (key == "unit_conv_ua")       foreach (unit_conv_ua[i]) unit_conv_ua[i] = values[i];
        if (key == "unit_conv_low_ua")   foreach (unit_conv_low_ua[i]) unit_conv_low_ua[i] = values[i];
        if (key == "leg_conv_ua")        foreach (leg_conv_ua[i]) leg_conv_ua[i] = values[i];
        if (key == "leg_conv_low_ua")    foreach (leg_conv_low_ua[i]) leg_conv_low_ua[i] = values[i];
        if (key == "caldac_conv_ua")     foreach (caldac_conv_ua[i]) caldac_conv_ua[i] = values[i];
        if (key == "caldac_conv_low_ua") foreach (caldac_conv_low_ua[i]) caldac_conv_low_ua[i] = values[i];
        if (key == "conv_drop_v")        begin drop_high_v = values[0]; drop_low_v = values[1]; end
        if (key == "ref_conv_ua")        ref_conv_ua = values[0];
        if (key == "load_ohm")           load_ohm = values[0];
        if (key == "unit_on_ns")         unit_on_ns = values[0];
        if (key == "unit_off_ns")        unit_off_ns = values[0];
        if (key == "binary_on_ns")       binary_on_ns = values[0];
        if (key == "binary_off_ns")      binary_off_ns = values[0];
        if (key == "glitch_pvs")         glitch_pvs = values[0];
        if (key == "array_extracted")    array_extracted = int'(values[0]);
        if (key == "step_extracted")     step_extracted = int'(values[0]);
    endtask

    task automatic load_params(input string path);
        int    file;
        int    line_number;
        string line;
        real   number;
        int    start;

        seen_keys.delete();
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ebecal_model: cannot read the parameter file %s", path);

        // start from the ideal defaults
        ref_conv_ua = -1.0;
        drop_high_v = 0.0;
        drop_low_v = 0.2;
        load_ohm = 50.0;
        unit_on_ns = 0.0;
        unit_off_ns = 0.0;
        binary_on_ns = 0.0;
        binary_off_ns = 0.0;
        glitch_pvs = 0.0;
        array_extracted = -1;
        step_extracted = -1;
        cmp_dynamic_ua = '{0.0, 0.0};

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;

            // split the line into words, up to a comment
            words.delete();
            start = -1;
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || line[i] == "#" || is_space(line[i])) begin
                    if (start >= 0) words.push_back(line.substr(start, i - 1));
                    start = -1;
                    if (i < line.len() && line[i] == "#") break;
                end else if (start < 0) begin
                    start = i;
                end
            end
            if (words.size() == 0) continue;

            // read the values
            if (expected_count(words[0]) == 0) fail_load(path, line_number, {"unknown key ", words[0]});
            if (was_seen(words[0])) fail_load(path, line_number, {"second line of ", words[0]});
            if (words.size() - 1 != expected_count(words[0]))
                fail_load(path, line_number, $sformatf("%s takes %0d values, found %0d", words[0],
                                                       expected_count(words[0]), words.size() - 1));
            values.delete();
            for (int i = 1; i < words.size(); i++) begin
                if (!is_number(words[i]) || $sscanf(words[i], "%f", number) != 1)
                    fail_load(path, line_number, {"not a number: ", words[i]});
                values.push_back(number);
            end
            seen_keys.push_back(words[0]);

            assign_key(words[0]);
        end
        $fclose(file);

        // check the required keys
        foreach (required[i])
            if (!was_seen(required[i])) $fatal(1, "ebecal_model: %s lacks the required key %s", path, required[i]);
        if (drop_low_v == drop_high_v) $fatal(1, "ebecal_model: %s: conv_drop_v gives one level twice", path);

        // fill in the optional keys that the file left out
        if (!was_seen("unit_conv_ua")) foreach (unit_conv_ua[i]) unit_conv_ua[i] = unit_cal_ua[i];
        if (!was_seen("unit_conv_low_ua")) foreach (unit_conv_low_ua[i]) unit_conv_low_ua[i] = unit_conv_ua[i];
        if (!was_seen("leg_conv_ua")) foreach (leg_conv_ua[i]) leg_conv_ua[i] = ref_cal_ua * (2.0 ** i) / 64.0;
        if (!was_seen("leg_conv_low_ua")) foreach (leg_conv_low_ua[i]) leg_conv_low_ua[i] = leg_conv_ua[i];
        if (!was_seen("caldac_conv_ua")) foreach (caldac_conv_ua[i]) caldac_conv_ua[i] = caldac_cal_ua[i];
        if (!was_seen("caldac_conv_low_ua"))
            foreach (caldac_conv_low_ua[i]) caldac_conv_low_ua[i] = caldac_conv_ua[i];
        if (!was_seen("ref_conv_ua")) ref_conv_ua = ref_cal_ua;
        dump_ua = ref_conv_ua;
        foreach (leg_conv_ua[i]) dump_ua -= leg_conv_ua[i];

        $display("ebecal_model: loaded %s", path);
        $display("ebecal_model: unit and reference currents from the %s array, legs, calibration DAC and comparator from schematics",
                 source_name(array_extracted));
        $display("ebecal_model: settling from the %s array with its drivers, midcode glitch %.3f pV*s",
                 source_name(step_extracted), glitch_pvs);
        loaded = 1'b1;
        update_settled();
    endtask

    function automatic string source_name(input int extracted);
        return extracted == 1 ? "extracted" : extracted == 0 ? "schematic" : "(unstated)";
    endfunction

    initial begin
        string path;
        if ($value$plusargs("params=%s", path)) load_params(path);
    end

    // drivers
    // They retime on the falling edge of clk_dac. While cal_mode is high they pass their inputs straight
    // through, and a selected unit has both output switches off.
    always @(cal_mode, therm, lsb, cal_code)
        if (cal_mode) begin
            drive_therm = therm;
            drive_lsb = lsb;
            drive_cal = cal_code;
        end

    // current of a cell on an output that sits drop volts below vdda
    function automatic real at_drop(input real high_ua, input real low_ua, input real drop);
        return high_ua + (low_ua - high_ua) * (drop - drop_high_v) / (drop_low_v - drop_high_v);
    endfunction

    // outp - outn of a driver state, in uA, with each output at its own load drop
    function automatic real differential(input logic [14:0] units, input logic [5:0] legs, input logic [6:0] cells,
                                         input logic [14:0] selected, input logic reference, input logic calibrating);
        real outp_ua, outn_ua, drop_p, drop_n;
        drop_p = 0.0;
        drop_n = 0.0;
        for (int pass = 0; pass < 3; pass++) begin
            outp_ua = 0.0;
            outn_ua = 0.0;
            for (int u = 0; u < UNITS; u++)
                if (!(calibrating && selected[u])) begin
                    if (units[u]) outp_ua += at_drop(unit_conv_ua[u], unit_conv_low_ua[u], drop_p);
                    else          outn_ua += at_drop(unit_conv_ua[u], unit_conv_low_ua[u], drop_n);
                end
            if (!reference) begin
                for (int j = 0; j < LEGS; j++)
                    if (legs[j]) outp_ua += at_drop(leg_conv_ua[j], leg_conv_low_ua[j], drop_p);
                    else         outn_ua += at_drop(leg_conv_ua[j], leg_conv_low_ua[j], drop_n);
                outn_ua += dump_ua;
            end
            if (!calibrating)
                for (int b = 0; b < CAL_BITS; b++)
                    if (cells[b]) outp_ua += at_drop(caldac_conv_ua[b], caldac_conv_low_ua[b], drop_p);
                    else          outn_ua += at_drop(caldac_conv_ua[b], caldac_conv_low_ua[b], drop_n);
            drop_p = outp_ua * 1e-6 * load_ohm;
            drop_n = outn_ua * 1e-6 * load_ohm;
        end
        return outp_ua - outn_ua;
    endfunction

    task automatic update_settled();
        if (loaded) settled_ua = differential(drive_therm, drive_lsb, drive_cal, sel, ref_on, cal_mode);
        else        settled_ua = 0.0;
    endtask

    always @(drive_therm, drive_lsb, drive_cal, sel, ref_on, cal_mode) update_settled();

    // conversion: retiming, settling deficit and period mean
    // A cell that steps from outn to outp moves outp - outn by twice its current, and its deficit over
    // the following period is that step times its class's on or off time.
    real last_edge_ns = -1.0;
    real deficit_pc = 0.0;

    function automatic real step_deficit(input real step_ua, input real on_ns, input real off_ns);
        return step_ua > 0.0 ? step_ua * on_ns : step_ua * off_ns;
    endfunction

    always @(negedge clk_dac) begin
        real now_ns;
        now_ns = $realtime;
        if (last_edge_ns >= 0.0 && now_ns > last_edge_ns)
            period_ua = settled_ua - deficit_pc / (now_ns - last_edge_ns);
        else
            period_ua = settled_ua;
        last_edge_ns = now_ns;

        deficit_pc = 0.0;
        if (!cal_mode) begin
            for (int u = 0; u < UNITS; u++)
                if (therm[u] != drive_therm[u])
                    deficit_pc += step_deficit((therm[u] ? 2.0 : -2.0) * unit_conv_ua[u], unit_on_ns, unit_off_ns);
            for (int j = 0; j < LEGS; j++)
                if (lsb[j] != drive_lsb[j])
                    deficit_pc += step_deficit((lsb[j] ? 2.0 : -2.0) * leg_conv_ua[j], binary_on_ns, binary_off_ns);
            for (int b = 0; b < CAL_BITS; b++)
                if (cal_code[b] != drive_cal[b])
                    deficit_pc += step_deficit((cal_code[b] ? 2.0 : -2.0) * caldac_conv_ua[b], binary_on_ns,
                                               binary_off_ns);
            drive_therm <= therm;
            drive_lsb <= lsb;
            drive_cal <= cal_code;
        end
    end

    // comparator
    // It decides on the falling edge of clk_cal and holds the decision until the next one. A difference of
    // exactly zero decides 0. The dynamic part moves the turning point of bus_u - bus_r in each orientation,
    // so it enters the offset with opposite signs, because swapping the buses reverses the difference.
    real bus_u_ua;
    real bus_r_ua;

    initial cmp = 1'b0;

    always @(negedge clk_cal) begin
        bus_u_ua = 0.0;
        bus_r_ua = ref_on ? ref_cal_ua : 0.0;
        for (int u = 0; u < UNITS; u++)
            if (sel[u]) bus_u_ua += unit_cal_ua[u];
        for (int b = 0; b < CAL_BITS; b++)
            if (drive_cal[b]) bus_u_ua += caldac_cal_ua[b];
            else              bus_r_ua += caldac_cal_ua[b];
        cmp <= swap ? (bus_r_ua - bus_u_ua + cmp_offset_ua + cmp_dynamic_ua[1] > 0.0)
                    : (bus_u_ua - bus_r_ua + cmp_offset_ua - cmp_dynamic_ua[0] > 0.0);
    end

endmodule
