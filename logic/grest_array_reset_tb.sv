// Reset test of grest_array: no output bit may be X or Z once reset is asserted

`timescale 1ns / 1ps

module grest_array_reset_tb;

    localparam int CELLS = 64;
    localparam int TRIM_BASE = 4 * CELLS;
    localparam int CODE_BASE = TRIM_BASE + 6 * CELLS;
    localparam int OUTPUTS = CODE_BASE + 8 + 1;
    localparam int RUN_CYCLES = CELLS * 56 + 2 * CELLS * 10 + 200;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wr_en = 1'b0;
    logic [5:0] wr_cell = '0;
    logic [7:0] wr_code = '0;
    logic recal = 1'b0;
    logic [5:0] recal_cell = '0;
    logic [CELLS-1:0] cmp = '0;
    logic [CELLS-1:0] sample, strobe, swap, enable;
    logic [CELLS-1:0][5:0] trim;
    logic [7:0] dac_code;
    logic ready;

    logic [OUTPUTS-1:0] unknown = '0;
    logic [31:0] noise = 32'h1d2c_3b4a;

    grest_array #(.CELLS(CELLS)) dut (
        .clk, .rst_n, .wr_en, .wr_cell, .wr_code, .recal, .recal_cell, .cmp,
        .sample, .strobe, .swap, .enable, .trim, .dac_code, .ready
    );

    function automatic string bit_name(input int index);
        if (index < TRIM_BASE) begin
            case (index / CELLS)
                0: return $sformatf("sample[%0d]", index % CELLS);
                1: return $sformatf("strobe[%0d]", index % CELLS);
                2: return $sformatf("swap[%0d]", index % CELLS);
                default: return $sformatf("enable[%0d]", index % CELLS);
            endcase
        end
        if (index < CODE_BASE) return $sformatf("trim[%0d][%0d]", (index - TRIM_BASE) / 6, (index - TRIM_BASE) % 6);
        if (index < OUTPUTS - 1) return $sformatf("dac_code[%0d]", index - CODE_BASE);
        return "ready";
    endfunction

    task automatic check_outputs(input string phase);
        logic [OUTPUTS-1:0] outputs;
        outputs = {ready, dac_code, trim, enable, swap, strobe, sample};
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

    // a 32-bit Galois LFSR for the comparators and the host
    task automatic shuffle();
        noise = {1'b0, noise[31:1]} ^ (noise[0] ? 32'ha3000000 : 32'h0);
    endtask

    initial begin
        // reset with every input known, the clock still low
        #10 rst_n = 1'b0;
        #1 check_outputs("after reset with the clock stopped");
        repeat (4) cycle("in reset");

        // host and comparator inputs moving while reset is held
        for (int c = 0; c < 8; c++) begin
            shuffle();
            wr_en = noise[0];
            wr_cell = noise[6:1];
            wr_code = noise[14:7];
            recal = noise[15];
            recal_cell = noise[21:16];
            cmp = {2{noise}};
            cycle("in reset with the inputs moving");
        end
        wr_en = 1'b0;
        recal = 1'b0;

        // release: the outputs stay known through start-up, rounds, writes and a recalibration
        #20 rst_n = 1'b1;
        for (int c = 0; c < RUN_CYCLES; c++) begin
            shuffle();
            cmp = {noise, noise[15:0], noise[31:16]};
            wr_en = c % 97 == 0;
            wr_cell = noise[5:0];
            wr_code = noise[13:6];
            recal = c == CELLS * 56 + 50;
            recal_cell = 6'd17;
            cycle("after reset release");
        end

        $display("array_reset_test unknown_outputs=%0d bits=%0d", $countones(unknown), OUTPUTS);
        $finish;
    end

endmodule
