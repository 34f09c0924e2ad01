// Hold deck's sequence on the model: reset, calibration at 0.45 V, then the refresh requests of
// the transistor hold deck, with the line read from a file of (ns, V) corners.
`timescale 1ns / 1ps

module grest_hold_tb;

    localparam real CLOCK_START_NS = 9551.0;
    localparam real RESET_NS = 10025.0;
    localparam int MAX_CORNERS = 256;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic refresh = 1'b0;
    logic sample, strobe, swap, enable, cal_done, cmp;
    logic [5:0] trim, cell_trim;
    real v_line = 0.0;
    real vdd = 1.8;
    real vout;

    integer forced_code = -1;
    real hold_ns = 10000.0;
    real refresh_ns [0:15];
    integer refreshes = 0;
    string params, line_file;

    real corner_ns [0:MAX_CORNERS-1];
    real corner_v [0:MAX_CORNERS-1];
    integer corners = 0;

    grest_ctrl ctrl (.clk, .rst_n, .refresh, .cmp, .sample, .strobe, .swap, .enable, .trim, .cal_done);

    assign cell_trim = (cal_done && forced_code >= 0) ? forced_code[5:0] : trim;

    grest_model unit (.v_line, .vdd, .sample, .strobe, .swap, .enable, .trim(cell_trim), .vout, .cmp);

    // line as a piecewise-linear source, stepped every nanosecond on its ramps
    task automatic play_line();
        for (int k = 0; k + 1 < corners; k++) begin
            if (corner_v[k+1] == corner_v[k]) begin
                v_line = corner_v[k];
                #(corner_ns[k+1] - $realtime);
            end else begin
                while ($realtime < corner_ns[k+1]) begin
                    v_line = corner_v[k] + (corner_v[k+1] - corner_v[k]) * ($realtime - corner_ns[k]) / (corner_ns[k+1] - corner_ns[k]);
                    #1;
                end
            end
        end
        v_line = corner_v[corners-1];
    endtask

    initial begin
        integer file;
        real t, v;
        if (!$value$plusargs("params=%s", params)) $fatal(1, "grest_hold_tb: no +params");
        if (!$value$plusargs("line=%s", line_file)) $fatal(1, "grest_hold_tb: no +line");
        void'($value$plusargs("force_code=%d", forced_code));
        void'($value$plusargs("hold_ns=%f", hold_ns));
        unit.load(params);
        unit.new_part(1, 1'b0);

        file = $fopen(line_file, "r");
        if (file == 0) $fatal(1, "grest_hold_tb: cannot open %s", line_file);
        while ($fscanf(file, "%f %f", t, v) == 2) begin
            if (corners == MAX_CORNERS) $fatal(1, "grest_hold_tb: more than %0d line corners", MAX_CORNERS);
            corner_ns[corners] = t;
            corner_v[corners] = v;
            corners++;
        end
        $fclose(file);
        if (corners < 2) $fatal(1, "grest_hold_tb: the line file holds fewer than two corners");
    end

    initial begin
        #1;
        play_line();
    end

    // clock, and reset and refresh retimed on its falling edge as in the deck
    initial begin
        #(CLOCK_START_NS);
        forever #50 clk = ~clk;
    end

    initial begin
        #(RESET_NS);
        @(negedge clk) rst_n = 1'b1;
    end

    initial begin : requests
        string list;
        integer file;
        real at;
        if (!$value$plusargs("refresh=%s", list)) $fatal(1, "grest_hold_tb: no +refresh");
        file = $fopen(list, "r");
        if (file == 0) $fatal(1, "grest_hold_tb: cannot open %s", list);
        while ($fscanf(file, "%f", at) == 1) begin
            if (refreshes == 16) $fatal(1, "grest_hold_tb: more than 16 refresh requests");
            refresh_ns[refreshes++] = at;
        end
        $fclose(file);
        for (int k = 0; k < refreshes; k++) begin
            // a negative delay would wait for ever in Icarus and drop the requests after it
            if (refresh_ns[k] < $realtime) $fatal(1, "grest_hold_tb: refresh request %0d at %.0f ns is already past", k, refresh_ns[k]);
            #(refresh_ns[k] - $realtime);
            @(negedge clk) refresh = 1'b1;
            #200;
            @(negedge clk) refresh = 1'b0;
        end
    end

    // each sample window after calibration: setpoint at the fall, error a hold later
    initial begin : holds
        real setpoint, fall;
        @(posedge cal_done);
        $display("own_code %0d", trim);
        forever begin
            @(negedge sample);
            setpoint = v_line;
            fall = $realtime;
            #(hold_ns);
            unit.update();
            $display("hold %.6f %.9f %.1f", setpoint, vout - setpoint, fall);
        end
    end

    initial begin
        real stop_ns;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "grest_hold_tb: no +stop_ns");
        #(stop_ns);
        if (!cal_done) $fatal(1, "grest_hold_tb: calibration did not finish");
        $display("cell_code %0d", cell_trim);
        $finish;
    end

endmodule
