// Self-checking bench of grest_ctrl around the real-number model of the hold cell

`timescale 1ns / 1ps

module grest_ctrl_tb;

    localparam real HALF_NS = 50.0;
    localparam real LINE = 0.45;
    localparam int MID_CODE = 32;
    localparam int CAL_CYCLES = 55;
    localparam int CAL_LIMIT = 64;
    localparam int WINDOW_CYCLES = 5;
    localparam int TRACE = 128;
    localparam int QUIET_PARTS = 60;
    localparam int NOISY_PARTS = 240;
    localparam string QUIET_PLANT = "logic_plant_quiet.params";
    localparam string NOISY_PLANT = "logic_plant.params";

    // Decisions this close to a threshold are settled by droop and carry, which the static
    // reference leaves out, so such a search may land one code either way.
    localparam real GUARD_V = 5.0e-6;

    // plant
    localparam real ERROR_SLOPE = -2.4e-3;
    localparam real BOW_STEPS = 0.2;
    localparam real CAL_SHIFT_STEPS = 0.24;
    localparam real UNIT_SIGMA_V = 3.6e-6;

    logic clk = 1'b0;
    logic rst_n;
    logic refresh = 1'b0;
    logic sample, strobe, swap, enable, cal_done, cmp;
    logic [5:0] trim;
    real v_line = LINE;
    real vdd = 1.8;
    real vout;

    grest_ctrl ctrl (.clk, .rst_n, .refresh, .cmp, .sample, .strobe, .swap, .enable, .trim, .cal_done);

    grest_model unit (.v_line, .vdd, .sample, .strobe, .swap, .enable, .trim, .vout, .cmp);

    always #(HALF_NS) clk = ~clk;

    real grid [0:4];
    real step [0:2];
    real pedestal [0:2];
    real droop [0:2];
    integer part_set = 0;

    int failures = 0;
    int checks = 0;
    int odd_sums = 0;
    int exact_searches = 0;
    int landing [-1:1];

    // pins after each rising edge, recorded at the falling edge that follows
    logic       trace_sample [0:TRACE-1];
    logic       trace_strobe [0:TRACE-1];
    logic       trace_swap [0:TRACE-1];
    logic       trace_enable [0:TRACE-1];
    logic       trace_done [0:TRACE-1];
    logic       trace_cmp [0:TRACE-1];
    logic [5:0] trace_trim [0:TRACE-1];
    real        trace_vout [0:TRACE-1];

    // stimulus and expected refresh windows, by cycle after reset release
    logic plan [0:TRACE-1];
    logic window [0:TRACE-1];

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0s", what);
        end
    endtask

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Plant tables

    function automatic real error_at(input int set, input int point);
        return pedestal[set] + ERROR_SLOPE * (grid[point] - LINE);
    endfunction

    function automatic real offset_at(input int set, input int code, input bit cal);
        real x;
        x = (code - MID_CODE) / 32.0;
        return pedestal[set] + step[set] * ((code - MID_CODE) + BOW_STEPS * x * x - (cal ? CAL_SHIFT_STEPS : 0.0));
    endfunction

    task automatic define_plant();
        grid = '{0.2, 0.325, 0.45, 0.575, 0.7};
        step = '{0.750e-3, 0.747e-3, 0.753e-3};
        pedestal = '{-4.0e-3, -3.7e-3, -4.4e-3};
        droop = '{-0.05, -0.01, -1.35};
    endtask

    task automatic write_list(input integer file, input string name, input real values [], input int count);
        $fwrite(file, "%0s %0d", name, count);
        for (int k = 0; k < count; k++) $fwrite(file, " %.9e", values[k]);
        $fwrite(file, "\n");
    endtask

    task automatic write_plant(input string path, input bit noisy);
        integer file;
        real values [];
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "grest_ctrl_tb: cannot write %0s", path);
        values = new[64];

        $fwrite(file, "temperature_sets 1 3\n");
        for (int k = 0; k < 5; k++) values[k] = grid[k];
        write_list(file, "setpoint_grid", values, 5);
        for (int set = 0; set < 3; set++) begin
            for (int code = 0; code < 64; code++) values[code] = offset_at(set, code, 1'b0);
            write_list(file, $sformatf("offset_%0d", set), values, 64);
            for (int code = 0; code < 64; code++) values[code] = offset_at(set, code, 1'b1);
            write_list(file, $sformatf("offset_cal_%0d", set), values, 64);
            for (int k = 0; k < 5; k++) values[k] = error_at(set, k);
            write_list(file, $sformatf("error_%0d", set), values, 5);
            for (int k = 0; k < 5; k++) values[k] = droop[set];
            write_list(file, $sformatf("droop_%0d", set), values, 5);
        end

        $fwrite(file, "carry 3 0.002 0.002 0.002\n");
        $fwrite(file, "tail 3 0.004 0.004 0.004\n");
        $fwrite(file, "tail_ns 3 150 150 150\n");
        $fwrite(file, "k_line 3 1.6e-4 1.6e-4 1.6e-4\n");
        $fwrite(file, "ripple_gain 1 0.015\n");
        $fwrite(file, "ripple_ns 1 20000\n");
        $fwrite(file, "comparator_noise_rms 1 %.9e\n", noisy ? 1.0e-4 : 0.0);
        // Together the two offsets make the 4.5 mV random sigma that the trim range is
        // budgeted for. Wider draws can run a search into the end of the range.
        $fwrite(file, "comparator_offset_sigma 1 2.7e-3\n");
        $fwrite(file, "buffer_offset_sigma 1 3.6e-3\n");
        for (int b = 0; b < 6; b++) values[b] = UNIT_SIGMA_V * $sqrt(1.0 * (1 << b));
        write_list(file, "bit_weight_sigma", values, 6);
        $fwrite(file, "step_scale_sigma 1 0.1\n");
        $fwrite(file, "ktc_rms 1 %.9e\n", noisy ? 64.0e-6 : 0.0);
        $fclose(file);
    endtask

    // Reference of the part, from the plant tables and the part's own draws

    function automatic real part_output(input int code, input bit cal);
        real value;
        value = LINE + error_at(part_set, 2) + unit.buffer_offset;
        value += (1.0 + unit.step_scale) * (offset_at(part_set, code, cal) - offset_at(part_set, MID_CODE, 1'b0));
        for (int b = 0; b < 6; b++)
            value += (((code >> b) & 1) - ((MID_CODE >> b) & 1)) * unit.bit_weight_error[b];
        return value;
    endfunction

    task automatic reference_search(input bit swapped, output int code, output real margin);
        int trial;
        real difference;
        code = 0;
        margin = 1.0;
        for (int b = 5; b >= 0; b--) begin
            trial = code | (1 << b);
            difference = swapped ? part_output(trial, 1'b1) - LINE : LINE - part_output(trial, 1'b1);
            difference += unit.comparator_offset;
            if (magnitude(difference) < margin) margin = magnitude(difference);
            if (swapped ? !(difference > 0.0) : difference > 0.0) code = trial;
        end
    endtask

    function automatic int ideal_code();
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if (magnitude(part_output(code, 1'b0) - LINE) < magnitude(part_output(best, 1'b0) - LINE))
                best = code;
        return best;
    endfunction

    // Schedule of the pins during calibration, by cycle after reset release

    function automatic bit sample_due(input int cycle);
        return (cycle >= 2 && cycle <= 7) || (cycle >= 7 && cycle <= 51 && cycle % 4 == 3);
    endfunction

    function automatic bit strobe_due(input int cycle);
        return cycle >= 10 && cycle <= 54 && cycle % 4 == 2;
    endfunction

    function automatic bit swap_due(input int cycle);
        return cycle >= 31 && cycle <= 54;
    endfunction

    function automatic bit enable_due(input int cycle);
        return cycle >= 1 && cycle <= 54;
    endfunction

    // Stimulus

    task automatic clear_plan();
        for (int c = 0; c < TRACE; c++) begin
            plan[c] = 1'b0;
            window[c] = 1'b0;
        end
    endtask

    task automatic request(input int first, input int cycles);
        for (int c = first; c < first + cycles; c++) plan[c] = 1'b1;
    endtask

    task automatic expect_window(input int first);
        for (int c = first; c < first + WINDOW_CYCLES; c++) window[c] = 1'b1;
    endtask

    task automatic record(input int cycle);
        trace_sample[cycle] = sample;
        trace_strobe[cycle] = strobe;
        trace_swap[cycle] = swap;
        trace_enable[cycle] = enable;
        trace_done[cycle] = cal_done;
        trace_cmp[cycle] = cmp;
        trace_trim[cycle] = trim;
        trace_vout[cycle] = vout;
    endtask

    task automatic check_reset_values(input string label);
        check(sample === 1'b0 && strobe === 1'b0 && swap === 1'b0 && enable === 1'b0 && trim === 6'd32 && cal_done === 1'b0,
              $sformatf("%0s: sample %b strobe %b swap %b enable %b trim %b cal_done %b, expected the reset values",
                        label, sample, strobe, swap, enable, trim, cal_done));
    endtask

    // Releases reset on a falling edge and records the pins for the given cycles. With abort
    // at zero or above, reset is asserted again abort_ns after the falling edge of that cycle.
    task automatic run(input string label, input int cycles, input int abort = -1, input real abort_ns = 0.0);
        @(negedge clk);
        rst_n = 1'b1;
        for (int c = 0; c < cycles; c++) begin
            if (c > 0) @(negedge clk);
            record(c);
            refresh = plan[c];
            if (c == abort) begin
                #(abort_ns);
                rst_n = 1'b0;
                #1;
                check_reset_values($sformatf("%0s, reset asserted in cycle %0d", label, c));
                refresh = 1'b0;
                repeat (3) begin
                    @(negedge clk);
                    check_reset_values($sformatf("%0s, reset held after cycle %0d", label, c));
                end
                return;
            end
        end
        @(negedge clk);
        rst_n = 1'b0;
        refresh = 1'b0;
        #1;
        check_reset_values($sformatf("%0s, reset after the run", label));
    endtask

    // Checks

    task automatic check_pin(input string label, input string pin, input int cycles, input int kind);
        logic seen;
        bit due;
        for (int c = 0; c < cycles; c++) begin
            case (kind)
                0: begin seen = trace_sample[c]; due = sample_due(c) || window[c]; end
                1: begin seen = trace_strobe[c]; due = strobe_due(c); end
                2: begin seen = trace_swap[c]; due = swap_due(c); end
                3: begin seen = trace_enable[c]; due = enable_due(c); end
                default: begin seen = trace_done[c]; due = c >= CAL_CYCLES; end
            endcase
            if (seen !== due) begin
                check(1'b0, $sformatf("%0s: %0s is %b in cycle %0d, expected %b", label, pin, seen, c, due));
                return;
            end
        end
        check(1'b1, "");
    endtask

    task automatic check_schedule(input string label, input int cycles);
        int done_at;
        check_pin(label, "sample", cycles, 0);
        check_pin(label, "strobe", cycles, 1);
        check_pin(label, "swap", cycles, 2);
        check_pin(label, "enable", cycles, 3);
        check_pin(label, "cal_done", cycles, 4);
        for (int c = 0; c < cycles; c++)
            if ((^trace_trim[c]) === 1'bx) begin
                check(1'b0, $sformatf("%0s: trim is %b in cycle %0d", label, trace_trim[c], c));
                return;
            end
        for (int c = 0; c <= 7 && c < cycles; c++)
            check(trace_trim[c] == MID_CODE, $sformatf("%0s: trim is %0d in cycle %0d, expected %0d", label, trace_trim[c], c, MID_CODE));
        if (cycles > CAL_CYCLES) begin
            done_at = -1;
            for (int c = cycles - 1; c >= 0; c--)
                if (trace_done[c] !== 1'b1) begin
                    done_at = c + 1;
                    break;
                end
            check(done_at == CAL_CYCLES && done_at <= CAL_LIMIT,
                  $sformatf("%0s: calibration took %0d cycles, expected %0d (limit %0d)", label, done_at, CAL_CYCLES, CAL_LIMIT));
        end
    endtask

    // trial codes and decisions of one search, read from the pins
    task automatic decode_search(input string label, input int search, output int found);
        int expected, trial, first;
        logic decision;
        bit keep;
        string name;
        name = search == 0 ? "search A" : "search B";
        expected = MID_CODE;
        found = 0;
        for (int k = 0; k < 6; k++) begin
            first = 7 + 4 * (6 * search + k);
            trial = trace_trim[first];
            for (int c = first + 1; c <= first + 3; c++)
                check(trace_trim[c] == trial, $sformatf("%0s: %0s moved trim from %0d to %0d inside the slots of bit %0d",
                                                       label, name, trial, trace_trim[c], 5 - k));
            check(trial == expected, $sformatf("%0s: %0s tried code %0d for bit %0d, expected %0d after its decisions",
                                               label, name, trial, 5 - k, expected));
            decision = trace_cmp[first + 3];
            check(decision === 1'b0 || decision === 1'b1, $sformatf("%0s: cmp is %b at the strobe of bit %0d", label, decision, 5 - k));
            keep = search == 0 ? decision === 1'b1 : decision !== 1'b1;
            found = keep ? trial : trial & ~(1 << (5 - k));
            if (k < 5) expected = found | (1 << (4 - k));
        end
    endtask

    // a whole calibration, with the searches held to the reference
    task automatic check_calibration(input string label, input int cycles, input bit exact);
        int a, b, a_ref, b_ref, code, ideal, tolerance;
        real margin_a, margin_b;

        check_schedule(label, cycles);
        decode_search(label, 0, a);
        decode_search(label, 1, b);

        reference_search(1'b0, a_ref, margin_a);
        reference_search(1'b1, b_ref, margin_b);
        if (exact && margin_a >= GUARD_V && a == a_ref) exact_searches++;
        if (exact && margin_b >= GUARD_V && b == b_ref) exact_searches++;
        tolerance = exact && margin_a >= GUARD_V ? 0 : 1;
        check(a - a_ref <= tolerance && a_ref - a <= tolerance,
              $sformatf("%0s: search A found %0d, reference %0d (margin %.1f uV)", label, a, a_ref, margin_a * 1e6));
        tolerance = exact && margin_b >= GUARD_V ? 0 : 1;
        check(b - b_ref <= tolerance && b_ref - b <= tolerance,
              $sformatf("%0s: search B found %0d, reference %0d (margin %.1f uV)", label, b, b_ref, margin_b * 1e6));

        code = trace_trim[CAL_CYCLES];
        check(code == (a + b + 1) >> 1, $sformatf("%0s: final code %0d from A %0d and B %0d, expected %0d", label, code, a, b, (a + b + 1) >> 1));
        if ((a + b) % 2 == 1) odd_sums++;
        for (int c = CAL_CYCLES + 1; c < cycles; c++)
            if (trace_trim[c] != code) begin
                check(1'b0, $sformatf("%0s: trim moved from %0d to %0d in cycle %0d after calibration", label, code, trace_trim[c], c));
                break;
            end

        ideal = ideal_code();
        check(code - ideal <= 1 && ideal - code <= 1,
              $sformatf("%0s: final code %0d, ideal %0d (A %0d, B %0d)", label, code, ideal, a, b));
        if (code - ideal >= -1 && code - ideal <= 1) landing[code - ideal]++;

        // the model's own output while it tracks the line, against the reference
        for (int c = CAL_CYCLES; c < cycles; c++)
            if (window[c] && trace_sample[c] === 1'b1)
                check(magnitude(trace_vout[c] - part_output(code, 1'b0)) < 1.0e-9,
                      $sformatf("%0s: vout in the window of cycle %0d is %.3f uV off the reference", label, c, (trace_vout[c] - part_output(code, 1'b0)) * 1e6));
    endtask

    task automatic start_part(input integer seed);
        part_set = seed % 3;
        unit.set_temperature(part_set);
        unit.new_part(seed, 1'b1);
    endtask

    // Sequences

    initial begin
        string label;
        #1 rst_n = 1'b0;
        define_plant();
        write_plant(QUIET_PLANT, 1'b0);
        write_plant(NOISY_PLANT, 1'b1);
        unit.load(QUIET_PLANT);
        for (int d = -1; d <= 1; d++) landing[d] = 0;
        repeat (2) @(negedge clk);

        // refresh requests during both searches give one window after calibration, requests
        // after it one window each however long refresh stays high, and a request during a
        // window gets the next one
        start_part(1);
        clear_plan();
        request(20, 2);
        request(40, 3);
        expect_window(56);
        request(70, 14);
        expect_window(72);
        request(90, 1);
        expect_window(92);
        request(100, 1);
        expect_window(102);
        request(104, 1);
        expect_window(108);
        run("refresh", 120);
        check_calibration("refresh", 120, 1'b1);

        // reset in the middle of each search and of a refresh window, each time followed by
        // a whole calibration from the reset values
        start_part(2);
        clear_plan();
        run("reset in search A", 60, 22, 20.0);
        check_schedule("reset in search A", 23);
        run("after reset in search A", 70);
        check_calibration("after reset in search A", 70, 1'b1);

        clear_plan();
        run("reset in search B", 60, 42, 35.0);
        check_schedule("reset in search B", 43);
        run("after reset in search B", 70);
        check_calibration("after reset in search B", 70, 1'b1);

        clear_plan();
        request(60, 1);
        expect_window(62);
        run("reset in a refresh window", 80, 64, 10.0);
        check_schedule("reset in a refresh window", 65);
        clear_plan();
        run("after reset in a refresh window", 70);
        check_calibration("after reset in a refresh window", 70, 1'b1);

        // parts without noise: both searches must match the reference exactly
        clear_plan();
        request(58, 1);
        expect_window(60);
        for (int seed = 101; seed < 101 + QUIET_PARTS; seed++) begin
            label = $sformatf("quiet part %0d", seed);
            start_part(seed);
            run(label, 70);
            check_calibration(label, 70, 1'b1);
        end

        // parts with comparator noise and kT/C: each search within one code of the
        // reference, the final code within one code of the ideal one
        unit.load(NOISY_PLANT);
        for (int seed = 1001; seed < 1001 + NOISY_PARTS; seed++) begin
            label = $sformatf("part %0d", seed);
            start_part(seed);
            run(label, 70);
            check_calibration(label, 70, 1'b0);
        end

        check(odd_sums > 0, "no part gave an odd sum of A and B, so the rounding was not exercised");
        $display("searches without noise that found the reference code exactly: %0d of %0d", exact_searches, 2 * (QUIET_PARTS + 4));
        $display("final code against the ideal one: -1 in %0d parts, 0 in %0d, +1 in %0d", landing[-1], landing[0], landing[1]);
        $display("odd sums of A and B: %0d", odd_sums);
        $display("logic_bench failures=%0d checks=%0d", failures, checks);
        $finish;
    end

    initial begin
        #50_000_000;
        $fatal(1, "grest_ctrl_tb: the bench did not finish");
    end

endmodule
