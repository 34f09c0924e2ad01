// ngspice d_cosim view of grest_array with three cells, its vectors listed MSB first in the deck
`timescale 1ns / 1ps

// The Icarus shim keeps each port's value in one 32-bit word and hangs on a wider port, so the
// outputs leave in two ports, the cells' pins and then the line and status bits.
module grest_array_cosim (
    input  logic [26:0] in_vector,
    output logic [29:0] cell_vector,
    output logic [14:0] status_vector
);

    logic [2:0][5:0] trim;

    grest_array #(.CELLS(3)) array (
        .clk        (in_vector[26]),
        .rst_n      (in_vector[25]),
        .wr_en      (in_vector[24]),
        .wr_cell    (in_vector[23:18]),
        .wr_code    (in_vector[17:10]),
        .recal      (in_vector[9]),
        .recal_cell (in_vector[8:3]),
        .cmp        (in_vector[2:0]),
        .sample     (cell_vector[29:27]),
        .strobe     (cell_vector[26:24]),
        .swap       (cell_vector[23:21]),
        .enable     (cell_vector[20:18]),
        .trim       (trim),
        .dac_code   (status_vector[14:7]),
        .ready      (status_vector[6])
    );

    assign cell_vector[17:0] = trim;

    // the sequencer's cell resets and the cells' cal_done, for the measurement
    assign status_vector[5:3] = array.cell_rst_n;
    assign status_vector[2:0] = array.cal_done;

endmodule
