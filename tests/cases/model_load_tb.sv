// Loads a parameter file into grest_model and selects one temperature set.
`timescale 1ns / 1ps

module model_load_tb;

    logic sample = 1'b0, strobe = 1'b0, swap = 1'b0, enable = 1'b0, cmp;
    logic [5:0] trim = 6'd32;
    real v_line = 0.45;
    real vdd = 1.8;
    real vout;
    string params;
    integer group = 0;

    grest_model unit (.v_line, .vdd, .sample, .strobe, .swap, .enable, .trim, .vout, .cmp);

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model_load_tb: no +params");
        void'($value$plusargs("set=%d", group));
        unit.load(params);
        unit.set_temperature(group);
        $display("loaded %0d", group);
        $finish;
    end

endmodule
