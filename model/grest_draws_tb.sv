// Many parts on the model: each is reset, calibrates at 0.45 V at one temperature, then holds a
// list of setpoints at another while the line moves to the far end of the range.
`timescale 1ns / 1ps

module grest_draws_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic refresh = 1'b0;
    logic sample, strobe, swap, enable, cal_done, cmp;
    logic [5:0] trim;
    real v_line = 0.45;
    real vdd = 1.8;
    real vout;

    string params;
    integer parts = 1;
    integer first_seed = 1;
    integer random_terms = 0;
    integer levels = 5;
    integer calibration_set = 0;
    integer hold_set = 0;
    real hold_ns = 10000.0;
    real move_ns = 1600.0;

    grest_ctrl ctrl (.clk, .rst_n, .refresh, .cmp, .sample, .strobe, .swap, .enable, .trim, .cal_done);
    grest_model unit (.v_line, .vdd, .sample, .strobe, .swap, .enable, .trim, .vout, .cmp);

    always #50 clk = ~clk;

    function automatic real setpoint(input integer level);
        if (levels == 5) return 0.2 + 0.125 * level;
        return 0.2 + 0.5 * level / (levels - 1);
    endfunction

    task automatic hold_one(input real target, output real error);
        real fall;
        v_line = target;
        #300;
        @(negedge clk) refresh = 1'b1;
        @(negedge clk) refresh = 1'b0;
        @(negedge sample);
        fall = $realtime;
        #(move_ns);
        v_line = target >= 0.45 ? 0.2 : 0.7;
        #(fall + hold_ns - $realtime);
        unit.update();
        error = vout - target;
    endtask

    initial begin
        real error, worst;
        integer cycles;
        if (!$value$plusargs("params=%s", params)) $fatal(1, "grest_draws_tb: no +params");
        void'($value$plusargs("parts=%d", parts));
        void'($value$plusargs("seed=%d", first_seed));
        void'($value$plusargs("random=%d", random_terms));
        void'($value$plusargs("levels=%d", levels));
        void'($value$plusargs("calibration_set=%d", calibration_set));
        void'($value$plusargs("hold_set=%d", hold_set));
        void'($value$plusargs("hold_ns=%f", hold_ns));
        if (levels != 5 && levels < 2) $fatal(1, "grest_draws_tb: levels must be 5 or at least 2");
        unit.load(params);

        for (int part = 0; part < parts; part++) begin
            unit.new_part(first_seed + part, random_terms != 0);
            unit.set_temperature(calibration_set);
            v_line = 0.45;
            rst_n = 1'b0;
            #1000;
            @(negedge clk) rst_n = 1'b1;

            cycles = 0;
            while (!cal_done) begin
                @(posedge clk);
                cycles++;
                if (cycles > 100) $fatal(1, "grest_draws_tb: part %0d did not calibrate", part);
            end

            unit.set_temperature(hold_set);
            worst = 0.0;
            for (int level = 0; level < levels; level++) begin
                hold_one(setpoint(level), error);
                if (levels != 5) $display("level %0d %.6f %.9f", level, setpoint(level), error);
                if (error < 0 ? -error > worst : error > worst) worst = error < 0 ? -error : error;
            end
            $display("part %0d %0d %.9f", part, trim, worst);
        end
        $display("done %0d", parts);
        $finish;
    end

endmodule
