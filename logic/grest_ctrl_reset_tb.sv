// Reset test of grest_ctrl: no output bit may be X or Z once reset is asserted

`timescale 1ns / 1ps

module grest_ctrl_reset_tb;

    localparam int OUTPUTS = 11;

    logic clk;
    logic rst_n;
    logic refresh;
    logic cmp;
    logic sample, strobe, swap, enable, cal_done;
    logic [5:0] trim;

    logic [OUTPUTS-1:0] unknown = '0;

    grest_ctrl ctrl (.clk, .rst_n, .refresh, .cmp, .sample, .strobe, .swap, .enable, .trim, .cal_done);

    function automatic string bit_name(input int index);
        case (index)
            10: return "sample";
            9: return "strobe";
            8: return "swap";
            7: return "enable";
            0: return "cal_done";
            default: return $sformatf("trim[%0d]", index - 1);
        endcase
    endfunction

    task automatic check_outputs(input string phase);
        logic [OUTPUTS-1:0] outputs;
        outputs = {sample, strobe, swap, enable, trim, cal_done};
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("UNKNOWN %0s is %b %0s", bit_name(index), outputs[index], phase);
            end
    endtask

    task automatic cycle(input string phase);
        #50 clk = 1'b1;
        #1 check_outputs(phase);
        #49 clk = 1'b0;
        #1 check_outputs(phase);
    endtask

    initial begin
        // every input unknown, then reset with the clock and the other inputs still unknown
        #10 rst_n = 1'b0;
        #1 check_outputs("after reset with clk, refresh and cmp unknown");

        // clock running, refresh and cmp unknown, reset held
        clk = 1'b0;
        repeat (4) cycle("in reset with refresh and cmp unknown");

        // inputs driven either way while reset is held
        refresh = 1'b1;
        cmp = 1'b1;
        repeat (2) cycle("in reset with refresh and cmp high");
        refresh = 1'b0;
        cmp = 1'b0;
        repeat (2) cycle("in reset with refresh and cmp low");
        clk = 1'bx;
        #20 check_outputs("in reset with the clock unknown");
        clk = 1'b0;

        // release with known inputs: outputs stay known through calibration and a refresh
        #30 rst_n = 1'b1;
        for (int c = 0; c < 80; c++) begin
            cmp = c % 3 == 0;
            refresh = c >= 60 && c < 62;
            cycle("after reset release");
        end

        $display("reset_test unknown_outputs=%0d bits=%0d", $countones(unknown), OUTPUTS);
        $finish;
    end

endmodule
