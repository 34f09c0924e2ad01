// The 64-cell array on the model: grest_array with a real-number model in every cell, many arrays
`timescale 1ns / 1ps

module grest_rounds_tb;

    localparam int CELLS = 64;
    localparam real LSB = 0.5 / 252.0;
    localparam int ROUND_CYCLES = 640;
    localparam int RECAL_ROUND_CYCLES = 707;
    localparam int STARTUP_LIMIT = CELLS * 64;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic wr_en = 1'b0;
    logic [5:0] wr_cell = '0;
    logic [7:0] wr_code = '0;
    logic recal = 1'b0;
    logic [5:0] recal_cell = '0;
    logic [CELLS-1:0] cmp, sample, strobe, swap, enable;
    logic [CELLS-1:0][5:0] trim;
    logic [7:0] dac_code;
    logic ready;
    real v_line = 0.45;
    real vdd = 1.8;

    string mode = "round";
    integer arrays = 16;
    integer first_array = 0;
    integer first_seed = 1;
    integer recal_requests = 8;
    integer array_index = 0;
    integer temperature = 2;
    bit measuring = 1'b0;

    // figures of each cell, kept by the cell's own block
    real    worst_error [0:CELLS-1];
    real    longest_interval [0:CELLS-1];
    logic [7:0] setpoint_code [0:CELLS-1];

    event next_part, retemper, probe, clear;

    grest_array #(.CELLS(CELLS)) array (.clk, .rst_n, .wr_en, .wr_cell, .wr_code, .recal, .recal_cell, .cmp,
                                        .sample, .strobe, .swap, .enable, .trim, .dac_code, .ready);

    always #50 clk = ~clk;

    // the shared DAC; the line settles well inside the cycle that the sequencer leaves it
    always @(dac_code) v_line = 0.2 + dac_code * LSB;

    // the held cells are read while each slot's refresh pulse is high, with the line at that slot's
    // setpoint, so every hold is read at every line value it sees and at its end
    always @(negedge clk) if (|array.refresh) -> probe;

    for (genvar i = 0; i < CELLS; i++) begin : cells
        real out;
        real last_fall;
        bit  held;

        // vout is read through update() at every probe, so the model's own refresh grid is off
        grest_model #(.UPDATE_NS(1.0e9)) unit (.v_line, .vdd, .sample(sample[i]), .strobe(strobe[i]), .swap(swap[i]),
                          .enable(enable[i]), .trim(trim[i]), .vout(out), .cmp(cmp[i]));

        initial begin
            string params;
            if (!$value$plusargs("params=%s", params)) $fatal(1, "grest_rounds_tb: no +params");
            unit.load(params);
        end

        always @(next_part) begin
            unit.new_part(first_seed + array_index * CELLS + i, 1'b1);
            unit.set_temperature(temperature);
        end

        always @(retemper) unit.set_temperature(temperature);

        always @(clear) begin
            worst_error[i] = 0.0;
            longest_interval[i] = 0.0;
        end

        // a cell holds its own setpoint once a refresh ends after its calibration
        always @(negedge array.cell_rst_n[i]) begin
            held = 1'b0;
            last_fall = -1.0;
        end

        always @(negedge sample[i]) begin
            if (array.cal_done[i]) begin
                if (measuring && last_fall >= 0.0 && $realtime - last_fall > longest_interval[i])
                    longest_interval[i] = $realtime - last_fall;
                last_fall = $realtime;
                held = 1'b1;
            end
        end

        always @(probe) begin
            real error;
            if (measuring && held && !sample[i]) begin
                unit.update();
                error = out - (0.2 + setpoint_code[i] * LSB);
                if (error < 0.0) error = -error;
                if (error > worst_error[i]) worst_error[i] = error;
            end
        end
    end

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic write_setpoint(input integer position, input logic [7:0] code);
        @(negedge clk);
        wr_en = 1'b1;
        wr_cell = 6'(position);
        wr_code = code;
        setpoint_code[position] = code;
        @(negedge clk);
        wr_en = 1'b0;
    endtask

    task automatic request_recal(input integer position);
        @(negedge clk);
        recal = 1'b1;
        recal_cell = 6'(position);
        @(negedge clk);
        recal = 1'b0;
    endtask

    task automatic set_temperature(input integer group);
        temperature = group;
        -> retemper;
        #1;
    endtask

    task automatic start(input integer group);
        integer waited;
        temperature = group;
        measuring = 1'b0;
        rst_n = 1'b0;
        -> next_part;
        -> clear;
        #1;
        cycles(4);
        @(negedge clk) rst_n = 1'b1;

        // every level once in each array, neighbours far apart, so the line swings in every slot
        for (int position = 0; position < CELLS; position++)
            write_setpoint(position, 8'(4 * ((position * 37 + array_index * 11) % 64)));

        waited = 0;
        while (!ready) begin
            cycles(1);
            waited++;
            if (waited > STARTUP_LIMIT) $fatal(1, "grest_rounds_tb: array %0d did not start", array_index);
        end
    endtask

    task automatic finish_queue();
        if (array.sequencer.queued != 0) $fatal(1, "grest_rounds_tb: array %0d left %0d requests queued", array_index, array.sequencer.queued);
    endtask

    task automatic report(input string label);
        for (int position = 0; position < CELLS; position++)
            $display("%0s %0d %0d %.9f", label, array_index * CELLS + position, trim[position], worst_error[position]);
    endtask

    initial begin
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("arrays=%d", arrays));
        void'($value$plusargs("first_array=%d", first_array));
        void'($value$plusargs("seed=%d", first_seed));
        void'($value$plusargs("recal_requests=%d", recal_requests));
        if (mode != "round" && mode != "recal") $fatal(1, "grest_rounds_tb: mode must be round or recal");
        if (arrays < 1 || first_array < 0 || recal_requests < 1 || recal_requests > CELLS)
            $fatal(1, "grest_rounds_tb: bad counts");
        #1;

        for (array_index = first_array; array_index < first_array + arrays; array_index++) begin
            if (mode == "round") begin
                // 85 C throughout: two plain rounds, then back-to-back requests, one served a round
                start(2);
                measuring = 1'b1;
                cycles(2 * ROUND_CYCLES);
                for (int request = 0; request < recal_requests; request++)
                    request_recal((request * 23 + array_index) % CELLS);
                cycles((recal_requests + 1) * RECAL_ROUND_CYCLES);
                finish_queue();
                report("part");
                for (int position = 0; position < CELLS; position++)
                    $display("interval %0d %.3f", array_index * CELLS + position, longest_interval[position]);
            end else begin
                // calibrated at 0 C; a round at 85 C on the cold codes, then every cell recalibrated hot
                start(1);
                cycles(ROUND_CYCLES + 20);
                set_temperature(2);
                measuring = 1'b1;
                cycles(ROUND_CYCLES + 20);
                report("hot");
                measuring = 1'b0;
                for (int position = 0; position < CELLS; position++) request_recal(position);
                cycles(CELLS * RECAL_ROUND_CYCLES);
                finish_queue();
                -> clear;
                #1;
                measuring = 1'b1;
                cycles(2 * ROUND_CYCLES);
                report("part");
            end
        end
        $display("done %0d", arrays * CELLS);
        $finish;
    end

endmodule
