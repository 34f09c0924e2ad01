// GREST array logic: one grest_sequencer and a grest_ctrl for each hold cell. The cells' analog
// parts and the shared setpoint DAC are outside; dac_code drives the DAC, and each cell's sample,
// strobe, swap, enable and trim drive that cell, whose comparator answers on cmp.

`timescale 1ns / 1ps

module grest_array #(
    parameter int CELLS = 64
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  wr_en,
    input  logic [5:0]            wr_cell,
    input  logic [7:0]            wr_code,
    input  logic                  recal,
    input  logic [5:0]            recal_cell,
    input  logic [CELLS-1:0]      cmp,
    output logic [CELLS-1:0]      sample,
    output logic [CELLS-1:0]      strobe,
    output logic [CELLS-1:0]      swap,
    output logic [CELLS-1:0]      enable,
    output logic [CELLS-1:0][5:0] trim,
    output logic [7:0]            dac_code,
    output logic                  ready
);

    logic [CELLS-1:0] cal_done;
    logic [CELLS-1:0] cell_rst_n;
    logic [CELLS-1:0] refresh;

    grest_sequencer #(.CELLS(CELLS)) sequencer (
        .clk, .rst_n, .wr_en, .wr_cell, .wr_code, .recal, .recal_cell, .cal_done, .sample,
        .cell_rst_n, .refresh, .dac_code, .ready
    );

    for (genvar i = 0; i < CELLS; i++) begin : cells
        grest_ctrl ctrl (
            .clk      (clk),
            .rst_n    (cell_rst_n[i]),
            .refresh  (refresh[i]),
            .cmp      (cmp[i]),
            .sample   (sample[i]),
            .strobe   (strobe[i]),
            .swap     (swap[i]),
            .enable   (enable[i]),
            .trim     (trim[i]),
            .cal_done (cal_done[i])
        );
    end

endmodule
