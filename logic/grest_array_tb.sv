// Self-checking bench of grest_array around 64 real-number models of the hold cell on one line

`timescale 1ns / 1ps

module grest_array_tb;

    localparam int CELLS = 64;
    localparam real HALF_NS = 50.0;
    localparam int MID_CODE = 126;
    localparam int TOP_CODE = 252;
    localparam real LINE_BOTTOM = 0.2;
    localparam real LINE_SPAN = 0.5;
    localparam int SLOT_CYCLES = 10;
    localparam int ROUND_CYCLES = CELLS * SLOT_CYCLES;
    localparam int CAL_LIMIT = 64;
    localparam int STARTUP_LIMIT = CELLS * (CAL_LIMIT + 1);
    localparam int RECAL_CYCLES = 57;

    // one round, one recalibration and one slot
    localparam int INTERVAL_LIMIT = ROUND_CYCLES + RECAL_CYCLES + SLOT_CYCLES;
    localparam int PART_SEED = 7001;
    localparam string PLANT = "array_plant.params";

    // A held output must come within 3.5 mV of its level. That is less than half a drive level
    // (4 codes, 7.94 mV), so a cell holding any other level fails, and it is above the plant's
    // own worst case of 2.9 mV: a final trim code one step off the ideal one (1.1 mV), the
    // held-error slope over the line (0.6 mV), the carry of a full-scale move (1.0 mV), droop
    // over 71 us at 85 C (0.12 mV) and line coupling (0.08 mV).
    localparam real TOLERANCE_V = 3.5e-3;

    // plant of the one-cell logic bench without noise, with the worst droop at 85 C
    localparam real PEDESTAL = -4.0e-3;
    localparam real STEP = 0.75e-3;
    localparam real ERROR_SLOPE = -2.4e-3;
    localparam real BOW_STEPS = 0.2;
    localparam real CAL_SHIFT_STEPS = 0.24;
    localparam real DROOP = -1.65;
    localparam real UNIT_SIGMA_V = 3.6e-6;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wr_en = 1'b0;
    logic [5:0] wr_cell = '0;
    logic [7:0] wr_code = '0;
    logic recal = 1'b0;
    logic [5:0] recal_cell = '0;
    logic [CELLS-1:0] cmp, sample, strobe, swap, enable;
    logic [CELLS-1:0][5:0] trim;
    logic [7:0] dac_code;
    logic ready;

    real line = 0.45;
    real vdd = 1.8;
    real vout [CELLS];
    bit plant_written = 1'b0;

    grest_array #(.CELLS(CELLS)) dut (
        .clk, .rst_n, .wr_en, .wr_cell, .wr_code, .recal, .recal_cell, .cmp,
        .sample, .strobe, .swap, .enable, .trim, .dac_code, .ready
    );

    wire [CELLS-1:0] cell_rst_n = dut.cell_rst_n;
    wire [CELLS-1:0] cal_done = dut.cal_done;
    wire [CELLS-1:0] refresh = dut.refresh;

    always @(dac_code) line = (^dac_code) === 1'bx ? 0.0 : level(dac_code);

    for (genvar i = 0; i < CELLS; i++) begin : cells
        real held;

        grest_model unit (
            .v_line(line), .vdd(vdd), .sample(sample[i]), .strobe(strobe[i]), .swap(swap[i]),
            .enable(enable[i]), .trim(trim[i]), .vout(held), .cmp(cmp[i])
        );

        always @(held) vout[i] = held;

        initial begin
            wait (plant_written);
            unit.load(PLANT);
            unit.set_temperature(0);
            unit.new_part(PART_SEED + i, 1'b1);
        end
    end

    always #(HALF_NS) clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0s", what);
        end
    endtask

    function automatic real level(input int code);
        return LINE_BOTTOM + code * LINE_SPAN / TOP_CODE;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Plant file

    function automatic real offset_at(input int code, input bit cal);
        real x;
        x = (code - 32) / 32.0;
        return PEDESTAL + STEP * ((code - 32) + BOW_STEPS * x * x - (cal ? CAL_SHIFT_STEPS : 0.0));
    endfunction

    task automatic write_plant();
        integer file;
        real grid [0:4];
        grid = '{0.2, 0.325, 0.45, 0.575, 0.7};
        file = $fopen(PLANT, "w");
        if (file == 0) $fatal(1, "grest_array_tb: cannot write %0s", PLANT);
        $fwrite(file, "temperature_sets 1 1\nsetpoint_grid 5");
        for (int k = 0; k < 5; k++) $fwrite(file, " %.9e", grid[k]);
        $fwrite(file, "\noffset_0 64");
        for (int code = 0; code < 64; code++) $fwrite(file, " %.9e", offset_at(code, 1'b0));
        $fwrite(file, "\noffset_cal_0 64");
        for (int code = 0; code < 64; code++) $fwrite(file, " %.9e", offset_at(code, 1'b1));
        $fwrite(file, "\nerror_0 5");
        for (int k = 0; k < 5; k++) $fwrite(file, " %.9e", PEDESTAL + ERROR_SLOPE * (grid[k] - 0.45));
        $fwrite(file, "\ndroop_0 5");
        for (int k = 0; k < 5; k++) $fwrite(file, " %.9e", DROOP);
        $fwrite(file, "\ncarry 1 0.002\ntail 1 0.004\ntail_ns 1 150\nk_line 1 1.6e-4\n");
        $fwrite(file, "ripple_gain 1 0.015\nripple_ns 1 20000\ncomparator_noise_rms 1 0\n");
        $fwrite(file, "comparator_offset_sigma 1 2.7e-3\nbuffer_offset_sigma 1 3.6e-3\nbit_weight_sigma 6");
        for (int b = 0; b < 6; b++) $fwrite(file, " %.9e", UNIT_SIGMA_V * $sqrt(1.0 * (1 << b)));
        $fwrite(file, "\nstep_scale_sigma 1 0.1\nktc_rms 1 0\n");
        $fclose(file);
    endtask

    // Scoreboard
    //
    // The monitor runs at every falling edge and reads what the rising edge before it did. The
    // host inputs change a quarter cycle after a rising edge, so an input seen at one falling
    // edge is taken by the sequencer at the next rising edge.

    int cycle = 0;
    bit started = 1'b0;
    bit in_service = 1'b0;
    int startup_cycle;
    int startup_next;
    int last_done_cycle;

    logic [CELLS-1:0] last_sample, last_rst_n, last_done;
    logic [7:0] last_code;

    int setpoint [CELLS];
    int setpoint_at_load [CELLS];
    int hold_code [CELLS];
    int hold_cycle [CELLS];
    int check_at [CELLS];
    int settle_at [CELLS];
    int release_cycle [CELLS];
    bit line_moved [CELLS];
    bit crowded [CELLS];

    bit slot_open;
    int slot_cycle;
    bit slot_recal;
    int slot_cell;
    int slot_code;
    int next_turn;
    bit round_started;
    int round_count [CELLS];
    int round_recals;

    int queue [$];
    int since;
    bit grant_due_before;
    int recal_active;
    int recal_fall_cycle;
    int own_slot_cell;

    bit unknown_seen;
    bit take_write;
    int write_cell, write_code;
    bit take_request;
    int request_cell;

    // figures of the run, and proof that each case was exercised
    int rounds = 0;
    int recals = 0;
    int requests = 0;
    int merged_requests = 0;
    int own_slot_writes = 0;
    int clamped_writes = 0;
    int longest_interval = 0;
    int longest_interval_cell = -1;
    int startup_length = 0;
    real worst_error = 0.0;

    task automatic clear_scoreboard();
        started = 1'b0;
        in_service = 1'b0;
        startup_next = 0;
        last_done_cycle = -1;
        for (int c = 0; c < CELLS; c++) begin
            setpoint[c] = MID_CODE;
            setpoint_at_load[c] = MID_CODE;
            hold_code[c] = -1;
            hold_cycle[c] = -1;
            check_at[c] = -1;
            settle_at[c] = -1;
            release_cycle[c] = -1;
            line_moved[c] = 1'b0;
            crowded[c] = 1'b0;
            round_count[c] = 0;
        end
        slot_open = 1'b0;
        slot_cycle = -1;
        slot_recal = 1'b0;
        slot_cell = -1;
        slot_code = -1;
        next_turn = 0;
        round_started = 1'b0;
        round_recals = 0;
        queue.delete();
        since = CELLS;
        grant_due_before = 1'b0;
        recal_active = -1;
        recal_fall_cycle = -1;
        own_slot_cell = -1;
        unknown_seen = 1'b0;
        take_write = 1'b0;
        take_request = 1'b0;
    endtask

    function automatic bit queued(input int index);
        foreach (queue[k])
            if (queue[k] == index) return 1'b1;
        return 1'b0;
    endfunction

    function automatic int only_bit(input logic [CELLS-1:0] bits);
        for (int c = 0; c < CELLS; c++)
            if (bits[c]) return c;
        return -1;
    endfunction

    function automatic string cells_of(input logic [CELLS-1:0] bits);
        string text;
        text = "";
        for (int c = 0; c < CELLS; c++)
            if (bits[c]) text = {text, $sformatf(" %0d", c)};
        return text;
    endfunction

    task automatic check_level(input int index, input int code, input string what);
        real error;
        error = vout[index] - level(code);
        if (magnitude(error) > worst_error) worst_error = magnitude(error);
        check(magnitude(error) < TOLERANCE_V,
              $sformatf("cell %0d holds %.4f V %0s, %.2f mV off the level of code %0d", index, vout[index], what, error * 1e3, code));
    endtask

    // a release: start-up in cell order with no other cell calibrating, or a recalibration
    task automatic on_release(input int index, input logic [CELLS-1:0] calibrating);
        if (!in_service) begin
            check(index == startup_next, $sformatf("start-up released cell %0d, expected cell %0d", index, startup_next));
            check(index == 0 || last_done[index - 1] === 1'b1,
                  $sformatf("start-up released cell %0d before cell %0d's cal_done", index, index - 1));
            startup_next = index + 1;
        end else begin
            check(index == recal_active && cycle == recal_fall_cycle + 1,
                  $sformatf("cell %0d released in cycle %0d, expected only after one cycle of reset for its recalibration", index, cycle));
        end
        check((calibrating & ~(CELLS'(1) << index)) == '0,
              $sformatf("cell %0d released while cells%0s calibrate", index, cells_of(calibrating & ~(CELLS'(1) << index))));
        check(dac_code === 8'(MID_CODE), $sformatf("cell %0d released with dac_code %0d", index, dac_code));
        release_cycle[index] = cycle;
        line_moved[index] = 1'b0;
        crowded[index] = 1'b0;
    endtask

    task automatic on_cal_done(input int index);
        check(release_cycle[index] >= 0 && cycle - release_cycle[index] <= CAL_LIMIT,
              $sformatf("cell %0d took %0d cycles to calibrate, limit %0d", index, cycle - release_cycle[index], CAL_LIMIT));
        check(!line_moved[index], $sformatf("dac_code left %0d while cell %0d calibrated", MID_CODE, index));
        check(!crowded[index], $sformatf("cell %0d calibrated while another cell calibrated", index));
        if (in_service) begin
            check(index == recal_active, $sformatf("cell %0d finished a calibration that was not a recalibration", index));
            recal_active = -1;
            own_slot_cell = index;
        end
        hold_code[index] = MID_CODE;
        settle_at[index] = cycle + SLOT_CYCLES;
        last_done_cycle = cycle;
    endtask

    task automatic on_recal_start(input int index, input int head);
        check(index == head, $sformatf("cell %0d recalibrates, expected the queue's head %0d", index, head));
        check(since >= CELLS, $sformatf("cell %0d recalibrates %0d slots after the last recalibration", index, since));
        check(dac_code === 8'(MID_CODE), $sformatf("cell %0d recalibrates with dac_code %0d", index, dac_code));
        check(recal_active < 0 && own_slot_cell < 0, $sformatf("cell %0d recalibrates before the last one has had its slot", index));
        foreach (queue[k])
            if (queue[k] == index) begin
                queue.delete(k);
                break;
            end
        $display("recalibration of cell %0d from cycle %0d", index, cycle);
        recal_active = index;
        recal_fall_cycle = cycle;
        slot_cycle = -1;
        since = 0;
        round_recals++;
        recals++;
        hold_code[index] = -1;
        hold_cycle[index] = -1;
        check_at[index] = -1;
    endtask

    task automatic end_round();
        if (round_started) begin
            for (int c = 0; c < CELLS; c++)
                check(round_count[c] == 1, $sformatf("round %0d refreshed cell %0d %0d times", rounds, c, round_count[c]));
            check(round_recals <= 1, $sformatf("round %0d ran %0d recalibrations", rounds, round_recals));
            rounds++;
        end
        for (int c = 0; c < CELLS; c++) round_count[c] = 0;
        round_recals = 0;
        round_started = 1'b1;
    endtask

    task automatic on_refresh(input int index);
        check(in_service, $sformatf("refresh of cell %0d during start-up", index));
        check(cal_done[index] === 1'b1, $sformatf("refresh of cell %0d, which is not calibrated", index));
        slot_recal = index == own_slot_cell;
        if (slot_cycle >= 0)
            check(cycle - slot_cycle == SLOT_CYCLES,
                  $sformatf("slot of cell %0d began %0d cycles after the last one, expected %0d", index, cycle - slot_cycle, SLOT_CYCLES));
        slot_cycle = cycle;
        if (!slot_recal) begin
            check(index == next_turn, $sformatf("slot of cell %0d, expected cell %0d", index, next_turn));
            check(!grant_due_before, $sformatf("slot of cell %0d while the recalibration of cell %0d was due", index, queue.size() > 0 ? queue[0] : -1));
            if (index == 0) end_round();
            next_turn = (index + 1) % CELLS;
            if (since < CELLS) since++;
        end
        check(dac_code == setpoint_at_load[index],
              $sformatf("slot of cell %0d at dac_code %0d, expected its setpoint %0d", index, dac_code, setpoint_at_load[index]));
        slot_open = 1'b1;
        slot_cell = index;
        slot_code = setpoint_at_load[index];
    endtask

    // the end of a sample window of a calibrated cell
    task automatic on_hold(input int index);
        int interval;
        check(slot_open && index == slot_cell, $sformatf("cell %0d sampled outside its slot", index));
        if (hold_cycle[index] >= 0) begin
            interval = cycle - hold_cycle[index];
            if (interval > longest_interval) begin
                longest_interval = interval;
                longest_interval_cell = index;
            end
            check(interval <= INTERVAL_LIMIT,
                  $sformatf("cell %0d went %0d cycles between refreshes, limit %0d", index, interval, INTERVAL_LIMIT));
        end
        hold_cycle[index] = cycle;
        if (slot_open && index == slot_cell) begin
            hold_code[index] = slot_code;
            if (slot_recal) own_slot_cell = -1;
            else round_count[index]++;
        end
        check_at[index] = cycle + SLOT_CYCLES;
        slot_open = 1'b0;
    endtask

    task automatic held_after_slot(input int index);
        check(sample[index] === 1'b0 && hold_code[index] >= 0,
              $sformatf("cell %0d is not holding a known level a slot after its refresh", index));
        if (hold_code[index] >= 0) check_level(index, hold_code[index], "a slot after its refresh");

        // every cell at the end of a round, once the last one's tail has gone
        if (index == CELLS - 1 && hold_code[index] >= 0)
            for (int c = 0; c < CELLS - 1; c++)
                if (hold_code[c] >= 0 && cell_rst_n[c] && cal_done[c] && !sample[c])
                    check_level(c, hold_code[c], "at the end of a round");
    endtask

    // R18: a calibrated cell holds its own setpoint within one slot of its cal_done
    task automatic settled_after_cal(input int index);
        check(sample[index] === 1'b0 && hold_code[index] == setpoint[index],
              $sformatf("cell %0d holds code %0d a slot after its cal_done, its setpoint is %0d", index, hold_code[index], setpoint[index]));
        check_level(index, setpoint[index], "a slot after its cal_done");
    endtask

    always @(negedge clk) begin : monitor
        logic [CELLS-1:0] released, finished, undone, reset_now, falls, calibrating;
        int head, index;
        bit grant_due_now, was_queued, known;

        cycle++;
        if (rst_n !== 1'b1) begin
            clear_scoreboard();
        end else begin
            if (!started) begin
                started = 1'b1;
                startup_cycle = cycle;
            end
            head = queue.size() > 0 ? queue[0] : -1;
            grant_due_now = queue.size() > 0 && since >= CELLS;
            was_queued = take_request && queued(request_cell);

            // releases and resets of cells
            calibrating = cell_rst_n & ~cal_done;
            released = cell_rst_n & ~last_rst_n;
            reset_now = ~cell_rst_n & last_rst_n;
            finished = cal_done & ~last_done;
            undone = ~cal_done & last_done;
            // Icarus gives $isunknown of this wide concatenation as 1 here, so its parity is used
            known = (^{cell_rst_n, cal_done, refresh, sample, dac_code, ready}) !== 1'bx;
            if (!unknown_seen) check(known, $sformatf("unknown control signal in cycle %0d", cycle));
            unknown_seen = !known;
            if (reset_now != '0) begin
                check(in_service && $countones(reset_now) == 1,
                      $sformatf("cells%0s put back into reset in cycle %0d", cells_of(reset_now), cycle));
                index = only_bit(reset_now);
                check(last_sample == '0 && sample == '0,
                      $sformatf("cell %0d put into reset while cells%0s sample", index, cells_of(last_sample | sample)));
                if (in_service) on_recal_start(index, head);
            end
            check((undone & ~reset_now) == '0, $sformatf("cal_done fell for cells%0s outside a reset", cells_of(undone & ~reset_now)));
            for (int c = 0; c < CELLS; c++)
                if (released[c]) on_release(c, calibrating);

            // the line and the number of cells calibrating
            for (int c = 0; c < CELLS; c++)
                if (calibrating[c]) begin
                    if (dac_code !== 8'(MID_CODE)) line_moved[c] = 1'b1;
                    if ($countones(calibrating) > 1) crowded[c] = 1'b1;
                end
            for (int c = 0; c < CELLS; c++)
                if (finished[c]) on_cal_done(c);

            // R17: the line moves only while no cell samples
            if (dac_code !== last_code)
                check(last_sample == '0 && sample == '0,
                      $sformatf("dac_code moved from %0d to %0d while cells%0s sampled", last_code, dac_code, cells_of(last_sample | sample)));

            // end of start-up
            if (!in_service && ready === 1'b1) begin
                check(startup_next == CELLS && cal_done == '1 && cycle == last_done_cycle + 1,
                      $sformatf("ready rose in cycle %0d, %0d cycles after the last cal_done, with %0d cells released",
                                cycle, cycle - last_done_cycle, startup_next));
                startup_length = cycle - startup_cycle;
                check(startup_length <= STARTUP_LIMIT, $sformatf("start-up took %0d cycles, limit %0d", startup_length, STARTUP_LIMIT));
                in_service = 1'b1;
            end else if (in_service) begin
                check(ready === 1'b1, $sformatf("ready fell in cycle %0d", cycle));
            end

            // slots, sample windows and the levels held
            if (refresh != '0) begin
                check($countones(refresh) == 1, $sformatf("refresh of cells%0s at once", cells_of(refresh)));
                on_refresh(only_bit(refresh));
            end
            falls = last_sample & ~sample;
            for (int c = 0; c < CELLS; c++)
                if (falls[c] && cell_rst_n[c] && last_done[c]) on_hold(c);
            for (int c = 0; c < CELLS; c++) begin
                if (check_at[c] == cycle) begin
                    check_at[c] = -1;
                    held_after_slot(c);
                end
                if (settle_at[c] == cycle) begin
                    settle_at[c] = -1;
                    settled_after_cal(c);
                end
            end

            // inputs the sequencer took at the last rising edge
            if (take_request) begin
                if (was_queued) merged_requests++;
                else queue.push_back(request_cell);
                requests++;
            end
            for (int c = 0; c < CELLS; c++) setpoint_at_load[c] = setpoint[c];
            if (take_write) begin
                if (slot_open && write_cell == slot_cell) own_slot_writes++;
                if (write_code > TOP_CODE) clamped_writes++;
                setpoint[write_cell] = write_code > TOP_CODE ? TOP_CODE : write_code;
            end
            grant_due_before = grant_due_now;
        end

        take_write = rst_n === 1'b1 && wr_en === 1'b1;
        write_cell = wr_cell;
        write_code = wr_code;
        take_request = rst_n === 1'b1 && recal === 1'b1;
        request_cell = recal_cell;
        last_sample = sample;
        last_rst_n = cell_rst_n;
        last_done = cal_done;
        last_code = dac_code;
    end

    // Stimulus: inputs change a quarter cycle after a rising edge

    task automatic next_cycle();
        @(posedge clk);
        #(HALF_NS / 2);
    endtask

    task automatic cycles(input int count);
        repeat (count) next_cycle();
    endtask

    task automatic write(input int index, input int code);
        wr_en = 1'b1;
        wr_cell = 6'(index);
        wr_code = 8'(code);
        next_cycle();
        wr_en = 1'b0;
    endtask

    task automatic request(input int index);
        recal = 1'b1;
        recal_cell = 6'(index);
        next_cycle();
        recal = 1'b0;
    endtask

    task automatic wait_ready(input string label);
        int count;
        count = 0;
        while (ready !== 1'b1 && count < STARTUP_LIMIT + 10) begin
            next_cycle();
            count++;
        end
        check(ready === 1'b1, $sformatf("%0s: ready not high after %0d cycles", label, count));
    endtask

    // waits for the refresh pulse of a cell's slot
    task automatic wait_slot(input int index, input string label);
        int count;
        next_cycle();
        count = 1;
        while (refresh[index] !== 1'b1 && count < 2 * INTERVAL_LIMIT) begin
            next_cycle();
            count++;
        end
        check(refresh[index] === 1'b1, $sformatf("%0s: no slot of cell %0d in %0d cycles", label, index, count));
    endtask

    task automatic wait_recal(input int index, input string label);
        int count;
        count = 0;
        while (recal_active != index && count < 2 * INTERVAL_LIMIT) begin
            next_cycle();
            count++;
        end
        check(recal_active == index, $sformatf("%0s: cell %0d did not recalibrate in %0d cycles", label, index, count));
    endtask

    task automatic wait_queue_empty(input string label);
        int count;
        count = 0;
        while ((queue.size() > 0 || recal_active >= 0 || own_slot_cell >= 0) && count < 12 * INTERVAL_LIMIT) begin
            next_cycle();
            count++;
        end
        check(queue.size() == 0 && recal_active < 0 && own_slot_cell < 0,
              $sformatf("%0s: %0d recalibrations still queued after %0d cycles", label, queue.size(), count));
    endtask

    task automatic check_reset_outputs(input string label);
        bit trims_mid;
        trims_mid = 1'b1;
        for (int c = 0; c < CELLS; c++)
            if (trim[c] !== 6'd32) trims_mid = 1'b0;
        check(sample === '0 && strobe === '0 && swap === '0 && enable === '0 && trims_mid && cell_rst_n === '0 && refresh === '0,
              $sformatf("%0s: the cells' pins are not at their reset values", label));
        check(dac_code === 8'(MID_CODE) && ready === 1'b0,
              $sformatf("%0s: dac_code %0d and ready %b, expected %0d and 0", label, dac_code, ready, MID_CODE));
    endtask

    // one drive level a cell, far from its neighbours' and spread over the whole line
    function automatic int spread_code(input int index);
        return 4 * ((index * 23 + 5) % 64);
    endfunction

    initial begin
        #1 rst_n = 1'b0;
        write_plant();
        plant_written = 1'b1;
        clear_scoreboard();
        cycles(3);
        check_reset_outputs("power-up reset");

        // staggered start-up, then a round at mid-scale
        rst_n = 1'b1;
        wait_ready("start-up");
        wait_slot(0, "first round");
        wait_slot(0, "second round");

        // every cell to its own level, written in a burst while the round runs
        cycles(37);
        wr_en = 1'b1;
        for (int c = 0; c < CELLS; c++) begin
            wr_cell = 6'(c);
            wr_code = 8'(spread_code(c));
            next_cycle();
        end
        wr_en = 1'b0;
        wait_slot(0, "levels");
        wait_slot(0, "levels");

        // writes at every cycle of a slot, to the slot's own cell and to the next one, and
        // codes above the top of the line
        for (int offset = 0; offset < SLOT_CYCLES; offset++) begin
            wait_slot(4 * offset + 2, "writes in a slot");
            cycles(offset);
            write(4 * offset + 2, spread_code(4 * offset + 40));
            write(4 * offset + 3, offset < 3 ? TOP_CODE + 1 + offset : spread_code(4 * offset + 41));
        end
        wait_slot(0, "writes in a slot");
        wait_slot(0, "writes in a slot");

        // back-to-back recalibrations of cells at the ends of the line, with a request that is
        // already queued and one for the cell that recalibrates
        write(5, 0);
        write(40, TOP_CODE);
        write(63, 4);
        write(17, 248);
        wait_slot(0, "recalibration");
        cycles(3);
        request(5);
        request(40);
        request(5);
        request(63);
        request(17);
        wait_recal(40, "request during a recalibration");
        request(40);
        request(17);
        request(0);
        wait_queue_empty("back-to-back recalibrations");

        // reset in the middle of a round while a request waits
        request(30);
        wait_slot(20, "reset in a round");
        cycles(4);
        #13 rst_n = 1'b0;
        #1 check_reset_outputs("reset in a round");
        cycles(3);
        check_reset_outputs("reset held");
        rst_n = 1'b1;

        // start-up again from the reset values, with a request taken during it
        cycles(200);
        request(9);
        wait_ready("start-up after reset");
        wait_queue_empty("recalibration after reset");
        wait_slot(0, "after reset");
        wait_slot(0, "after reset");
        cycles(SLOT_CYCLES + 2);

        // every case was exercised
        check(rounds >= 10, $sformatf("only %0d whole rounds ran", rounds));
        check(recals == 7, $sformatf("%0d recalibrations ran, expected 7", recals));
        check(merged_requests >= 2, $sformatf("only %0d requests found their cell already queued", merged_requests));
        check(own_slot_writes >= 5, $sformatf("only %0d writes came during the written cell's own slot", own_slot_writes));
        check(clamped_writes == 3, $sformatf("%0d writes above code %0d, expected 3", clamped_writes, TOP_CODE));
        check(longest_interval > ROUND_CYCLES,
              $sformatf("no refresh interval was stretched by a recalibration (longest %0d cycles)", longest_interval));

        $display("start-up: %0d cycles", startup_length);
        $display("rounds: %0d, recalibrations: %0d, requests: %0d (%0d already queued)", rounds, recals, requests, merged_requests);
        $display("host writes during the written cell's own slot: %0d, above code %0d: %0d", own_slot_writes, TOP_CODE, clamped_writes);
        $display("longest refresh interval: %0d cycles (cell %0d), limit %0d", longest_interval, longest_interval_cell, INTERVAL_LIMIT);
        $display("worst held output against its level: %.3f mV, tolerance %.1f mV", worst_error * 1e3, TOLERANCE_V * 1e3);
        $display("array_bench failures=%0d checks=%0d", failures, checks);
        $finish;
    end

    initial begin
        #20_000_000;
        $fatal(1, "grest_array_tb: the bench did not finish");
    end

endmodule
