// The array sequencer drives the shared DAC's code and every cell's reset and refresh request.
// At start-up we release one cell at a time with the line at mid-scale and wait for its cal_done,
// then refresh the cells in rounds of ten-cycle slots, each slot waiting for the cell's sample to
// rise and fall. Recalibration requests wait in a queue, one is served a round, and the cell then
// gets its own slot at its setpoint before the round goes on.

`timescale 1ns / 1ps

module grest_sequencer #(
    parameter int CELLS = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             wr_en,
    input  logic [5:0]       wr_cell,
    input  logic [7:0]       wr_code,
    input  logic             recal,
    input  logic [5:0]       recal_cell,
    input  logic [CELLS-1:0] cal_done,
    input  logic [CELLS-1:0] sample,
    output logic [CELLS-1:0] cell_rst_n,
    output logic [CELLS-1:0] refresh,
    output logic [7:0]       dac_code,
    output logic             ready
);

    localparam logic [7:0] MID_CODE = 8'd126;
    localparam logic [7:0] TOP_CODE = 8'd252;
    localparam int QUEUE_BITS = (CELLS > 1) ? $clog2(CELLS) : 1;
    localparam int GAP_BITS = $clog2(CELLS + 1);
    localparam logic [5:0] LAST_CELL = 6'(CELLS - 1);

    typedef enum logic [2:0] {START_RELEASE, START_WAIT, GUARD, LINE, RISE, FALL, RECAL_RELEASE, RECAL_WAIT} state_t;

    state_t        state;
    logic [5:0]    turn;        // cell of the round's current or last slot
    logic [5:0]    slot_cell;   // cell of the slot in progress (the recalibrated cell in its own slot)
    logic [7:0]    setpoint [CELLS];

    // recalibration queue: a FIFO of cell numbers, and a mask that keeps a cell in it once
    logic [5:0]          queue [CELLS];
    logic [QUEUE_BITS-1:0] head, tail;
    logic [GAP_BITS-1:0] queued;
    logic [CELLS-1:0]    pending;
    logic [GAP_BITS-1:0] since;     // round slots since the last recalibration, saturating at CELLS

    logic [5:0] next_cell;
    logic       push, pop;
    logic       grant;

    assign next_cell = (turn == LAST_CELL) ? 6'd0 : turn + 6'd1;
    assign push  = recal && ({1'b0, recal_cell} < 7'(CELLS)) && !pending[recal_cell];
    assign grant = (queued != '0) && (since == GAP_BITS'(CELLS));
    assign pop   = (state == GUARD) && !(|sample) && grant;

    function automatic logic [QUEUE_BITS-1:0] advance(input logic [QUEUE_BITS-1:0] pointer);
        return (pointer == QUEUE_BITS'(CELLS - 1)) ? '0 : pointer + 1'b1;
    endfunction

    // setpoints from the host, taken at any time; a slot loads its code once, at its start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < CELLS; i++) setpoint[i] <= MID_CODE;
        end else if (wr_en && {1'b0, wr_cell} < 7'(CELLS)) begin
            setpoint[wr_cell] <= (wr_code > TOP_CODE) ? TOP_CODE : wr_code;
        end
    end

    // the recalibration queue
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            head    <= '0;
            tail    <= '0;
            queued  <= '0;
            pending <= '0;
            for (int i = 0; i < CELLS; i++) queue[i] <= '0;
        end else begin
            if (push) begin
                queue[tail]         <= recal_cell;
                tail                <= advance(tail);
                pending[recal_cell] <= 1'b1;
            end
            if (pop) begin
                head                 <= advance(head);
                pending[queue[head]] <= 1'b0;
            end
            queued <= queued + GAP_BITS'(push) - GAP_BITS'(pop);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= START_RELEASE;
            turn       <= '0;
            slot_cell  <= '0;
            since      <= GAP_BITS'(CELLS);
            cell_rst_n <= '0;
            refresh    <= '0;
            dac_code   <= MID_CODE;
            ready      <= 1'b0;
        end else begin
            refresh <= '0;
            case (state)
                // start-up: the line is at mid-scale from reset on
                START_RELEASE: begin
                    cell_rst_n[turn] <= 1'b1;
                    state            <= START_WAIT;
                end

                START_WAIT: begin
                    if (cal_done[turn]) begin
                        if (turn == LAST_CELL) begin
                            ready <= 1'b1;
                            state <= GUARD;
                        end else begin
                            turn                    <= turn + 6'd1;
                            cell_rst_n[turn + 6'd1] <= 1'b1;
                        end
                    end
                end

                // slot boundary: the line moves only while no cell samples
                GUARD: begin
                    if (!(|sample)) begin
                        if (grant) begin
                            dac_code              <= MID_CODE;
                            slot_cell             <= queue[head];
                            cell_rst_n[queue[head]] <= 1'b0;
                            since                 <= '0;
                            state                 <= RECAL_RELEASE;
                        end else begin
                            dac_code  <= setpoint[next_cell];
                            turn      <= next_cell;
                            slot_cell <= next_cell;
                            if (since != GAP_BITS'(CELLS)) since <= since + 1'b1;
                            state     <= LINE;
                        end
                    end
                end

                LINE: begin
                    refresh[slot_cell] <= 1'b1;
                    state              <= RISE;
                end

                RISE: if (sample[slot_cell]) state <= FALL;

                FALL: if (!sample[slot_cell]) state <= GUARD;

                RECAL_RELEASE: begin
                    cell_rst_n[slot_cell] <= 1'b1;
                    state                 <= RECAL_WAIT;
                end

                // the recalibrated cell's own slot at its setpoint, before the round goes on
                RECAL_WAIT: begin
                    if (cal_done[slot_cell]) begin
                        dac_code <= setpoint[slot_cell];
                        state    <= LINE;
                    end
                end

                default: state <= GUARD;
            endcase
        end
    end

endmodule
