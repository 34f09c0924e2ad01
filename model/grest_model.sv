// Real-number model of one GREST hold cell at its pins: switch, hold capacitor, buffer, trim DAC
// and calibration comparator. While sample is high vout tracks the line. When sample falls it holds
//
//   vout = vs + error(vs) + offset(code) - offset(32) + carry * (v_prev - vs)
//          + tail * (v_prev - vs) * exp(-t / tau) + k_line * (v_line - vs) + droop(vs) * t + ripple
//
// where vs is the line at the fall plus the frozen kT/C, error(vs) is the held error at code 32,
// v_prev the value held before, and t the time since the fall. Every table and constant comes from
// block runs on the same netlist at one corner, written to a parameter file by the model bench.
// The comparator adds its own offset and a fresh noise draw at every strobe, and the part's
// mismatch adds a buffer offset, a scale error of the whole trim DAC (its replica sets the step)
// and an error to each trim bit's weight.

`timescale 1ns / 1ps

module grest_model #(
    // vout is refreshed at every input event and on this grid, for waveforms
    parameter real UPDATE_NS = 1000.0
) (
    input  real        v_line,
    input  real        vdd,
    input  logic       sample,
    input  logic       strobe,
    input  logic       swap,
    input  logic       enable,
    input  logic [5:0] trim,
    output real        vout,
    output logic       cmp
);

    localparam int CODES = 64;
    localparam int POINTS = 5;
    localparam int SETS = 3;

    // tables for the run temperature (set 0), 0 C (set 1) and 85 C (set 2); a file may hold
    // set 0 alone
    real setpoint_grid [0:POINTS-1];
    real offset_table [0:SETS-1][0:CODES-1];
    real offset_cal_table [0:SETS-1][0:CODES-1];
    real error_table [0:SETS-1][0:POINTS-1];
    real droop_table [0:SETS-1][0:POINTS-1];
    real carry [0:SETS-1];
    real tail [0:SETS-1];
    real tail_ns [0:SETS-1];
    real k_line [0:SETS-1];

    // supply rejection, noise and mismatch
    real ripple_gain;
    real ripple_ns;
    real comparator_noise_rms;
    real comparator_offset_sigma;
    real buffer_offset_sigma;
    real step_scale_sigma;
    real bit_weight_sigma [0:5];
    real ktc_rms;

    // state of the part
    integer temperature_set;
    integer temperature_sets;
    bit     random_terms;
    integer seed;
    real    buffer_offset;
    real    comparator_offset;
    real    step_scale;
    real    bit_weight_error [0:5];
    real    held_input;
    real    previous_hold;
    real    fall_time;
    real    vdd_mean;
    real    mean_time;
    bit     loaded;

    // terms of the held value that change only with the held input, the code, cal, the
    // temperature set or the part; they are recomputed when any of those differ
    integer     part_count;
    real        held_static;
    real        held_droop;
    real        terms_input;
    logic [5:0] terms_trim;
    logic       terms_enable;
    integer     terms_set;
    integer     terms_part;

    initial begin
        temperature_set = 0;
        temperature_sets = 0;
        random_terms = 0;
        seed = 1;
        buffer_offset = 0.0;
        comparator_offset = 0.0;
        step_scale = 0.0;
        for (int b = 0; b < 6; b++) bit_weight_error[b] = 0.0;
        held_input = 0.45;
        previous_hold = 0.45;
        fall_time = 0.0;
        vdd_mean = 1.8;
        mean_time = 0.0;
        loaded = 0;
        part_count = 0;
        terms_part = -1;
        cmp = 1'b0;
        vout = 0.0;
    end

    // parameter file: one line per item, "name count value ...", as the model bench writes it;
    // lines that start with # are comments. temperature_sets (1 or 3) comes first, because it
    // sets which tables follow and the length of the per-set constants.
    localparam int ITEMS = 26;

    function automatic string item_name(input integer item);
        case (item)
            0: return "setpoint_grid";
            1: return "offset_0";
            2: return "offset_1";
            3: return "offset_2";
            4: return "offset_cal_0";
            5: return "offset_cal_1";
            6: return "offset_cal_2";
            7: return "error_0";
            8: return "error_1";
            9: return "error_2";
            10: return "droop_0";
            11: return "droop_1";
            12: return "droop_2";
            13: return "carry";
            14: return "tail";
            15: return "tail_ns";
            16: return "k_line";
            17: return "ripple_gain";
            18: return "ripple_ns";
            19: return "comparator_noise_rms";
            20: return "comparator_offset_sigma";
            21: return "buffer_offset_sigma";
            22: return "bit_weight_sigma";
            23: return "ktc_rms";
            24: return "step_scale_sigma";
            25: return "temperature_sets";
            default: return "";
        endcase
    endfunction

    function automatic integer item_size(input integer item);
        if (item == 0 || (item >= 7 && item <= 12)) return POINTS;
        if (item >= 1 && item <= 6) return CODES;
        if (item >= 13 && item <= 16) return temperature_sets;
        if (item == 22) return 6;
        return 1;
    endfunction

    // tables of sets 1 and 2: offset_1, offset_2, offset_cal_1, offset_cal_2, error_1, ...
    function automatic bit later_set(input integer item);
        return item >= 1 && item <= 12 && (item - 1) % 3 != 0;
    endfunction

    task automatic load(input string path);
        integer file, count, index, item, character;
        string name;
        real value;
        bit seen [0:ITEMS-1];
        for (item = 0; item < ITEMS; item++) seen[item] = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "grest_model: cannot open %s", path);
        forever begin
            character = $fgetc(file);
            while (character == " " || character == "\n" || character == "\t") character = $fgetc(file);
            if (character == -1) break;
            if (character == "#") begin
                while (character != "\n" && character != -1) character = $fgetc(file);
                continue;
            end
            if ($ungetc(character, file) != 0) $fatal(1, "grest_model: cannot read %s", path);
            if ($fscanf(file, "%s %d", name, count) != 2) $fatal(1, "grest_model: garbled line in %s", path);
            item = 0;
            while (item < ITEMS && name != item_name(item)) item++;
            if (item == ITEMS) $fatal(1, "grest_model: unknown parameter %0s", name);
            if (seen[item]) $fatal(1, "grest_model: %0s given twice", name);
            if (item != 25 && !seen[25]) $fatal(1, "grest_model: %s must give temperature_sets first", path);
            if (later_set(item) && temperature_sets == 1) $fatal(1, "grest_model: %0s in a file of one temperature set", name);
            if (count != item_size(item)) $fatal(1, "grest_model: %0s has %0d values, expected %0d", name, count, item_size(item));
            seen[item] = 1;
            for (index = 0; index < count; index++) begin
                if ($fscanf(file, "%f", value) != 1) $fatal(1, "grest_model: %0s is short of values", name);
                case (item)
                    0:  setpoint_grid[index] = value;
                    1:  offset_table[0][index] = value;
                    2:  offset_table[1][index] = value;
                    3:  offset_table[2][index] = value;
                    4:  offset_cal_table[0][index] = value;
                    5:  offset_cal_table[1][index] = value;
                    6:  offset_cal_table[2][index] = value;
                    7:  error_table[0][index] = value;
                    8:  error_table[1][index] = value;
                    9:  error_table[2][index] = value;
                    10: droop_table[0][index] = value;
                    11: droop_table[1][index] = value;
                    12: droop_table[2][index] = value;
                    13: carry[index] = value;
                    14: tail[index] = value;
                    15: tail_ns[index] = value;
                    16: k_line[index] = value;
                    17: ripple_gain = value;
                    18: ripple_ns = value;
                    19: comparator_noise_rms = value;
                    20: comparator_offset_sigma = value;
                    21: buffer_offset_sigma = value;
                    22: bit_weight_sigma[index] = value;
                    23: ktc_rms = value;
                    24: step_scale_sigma = value;
                    25: begin
                        temperature_sets = $rtoi(value);
                        if (value != 1.0 && value != 3.0) $fatal(1, "grest_model: temperature_sets is %g, expected 1 or 3", value);
                    end
                endcase
            end
        end
        $fclose(file);
        for (item = 0; item < ITEMS; item++)
            if (!seen[item] && !(later_set(item) && temperature_sets == 1))
                $fatal(1, "grest_model: %s has no %0s", path, item_name(item));
        part_count++;
        loaded = 1;
    endtask

    // a new part: mismatch drawn from its own seed, noise drawn from the same stream afterwards
    task automatic new_part(input integer part_seed, input bit with_random_terms);
        part_count++;
        seed = part_seed;
        random_terms = with_random_terms;
        buffer_offset = random_terms ? buffer_offset_sigma * gauss() : 0.0;
        comparator_offset = random_terms ? comparator_offset_sigma * gauss() : 0.0;
        step_scale = random_terms ? step_scale_sigma * gauss() : 0.0;
        for (int b = 0; b < 6; b++)
            bit_weight_error[b] = random_terms ? bit_weight_sigma[b] * gauss() : 0.0;
    endtask

    task automatic set_temperature(input integer group);
        if (group < 0 || group >= temperature_sets) $fatal(1, "grest_model: no temperature set %0d loaded", group);
        temperature_set = group;
    endtask

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // linear in the setpoint, held flat outside the grid
    function automatic real on_grid(input integer which, input integer group, input real x);
        integer k;
        real low, high;
        k = 0;
        while (k < POINTS - 2 && x > setpoint_grid[k+1]) k++;
        low = which == 0 ? error_table[group][k] : droop_table[group][k];
        high = which == 0 ? error_table[group][k+1] : droop_table[group][k+1];
        if (x <= setpoint_grid[0]) return low;
        if (x >= setpoint_grid[POINTS-1]) return high;
        return low + (high - low) * (x - setpoint_grid[k]) / (setpoint_grid[k+1] - setpoint_grid[k]);
    endfunction

    // offset against code, relative to code 32 with cal low, with the part's scale and bit errors
    function automatic real trim_offset(input logic [5:0] code, input logic cal);
        real value;
        value = cal ? offset_cal_table[temperature_set][code] : offset_table[temperature_set][code];
        value = (1.0 + step_scale) * (value - offset_table[temperature_set][32]);
        for (int b = 0; b < 6; b++)
            value += (int'(code[b]) - int'(b == 5)) * bit_weight_error[b];
        return value;
    endfunction

    function automatic real static_output(input real vs);
        return vs + on_grid(0, temperature_set, vs) + buffer_offset + trim_offset(trim, enable);
    endfunction

    function automatic void held_terms();
        if (held_input != terms_input || trim !== terms_trim || enable !== terms_enable
            || temperature_set != terms_set || part_count != terms_part) begin
            held_static = static_output(held_input);
            held_droop = on_grid(1, temperature_set, held_input);
            terms_input = held_input;
            terms_trim = trim;
            terms_enable = enable;
            terms_set = temperature_set;
            terms_part = part_count;
        end
    endfunction

    function automatic real held_output(input real now);
        real t, step, value;
        t = now - fall_time;
        step = previous_hold - held_input;
        held_terms();
        value = held_static;
        value += carry[temperature_set] * step;
        value += tail[temperature_set] * step * $exp(-t / tail_ns[temperature_set]);
        value += k_line[temperature_set] * (v_line - held_input);
        value += held_droop * t * 1e-9;
        return value;
    endfunction

    // sample falls: the line is frozen on the capacitor with a fresh kT/C draw
    always @(negedge sample) begin
        previous_hold = held_input;
        held_input = v_line + (random_terms ? ktc_rms * gauss() : 0.0);
        fall_time = $realtime;
        update();
    end

    // comparator: inputs swapped inside the swap, so its own offset changes sign with swap
    always @(posedge strobe) begin : decide
        real difference;
        update();
        difference = swap ? vout - v_line : v_line - vout;
        difference += comparator_offset + (random_terms ? comparator_noise_rms * gauss() : 0.0);
        #1 cmp = enable && difference > 0.0;
    end

    // output at every input event, when asked, and on a coarse grid for waveforms; the supply's
    // slow mean is a first-order filter, so only its ripple reaches the output
    task automatic update();
        if (mean_time == 0.0) vdd_mean = vdd;
        vdd_mean += (vdd - vdd_mean) * (1.0 - $exp(-($realtime - mean_time) / ripple_ns));
        mean_time = $realtime;
        if (sample)
            vout = static_output(v_line) + ripple_gain * (vdd - vdd_mean);
        else
            vout = held_output($realtime) + ripple_gain * (vdd - vdd_mean);
    endtask

    always begin
        #(UPDATE_NS);
        if (loaded) update();
    end

    always @(v_line or vdd or sample or trim or enable)
        if (loaded) update();

endmodule
