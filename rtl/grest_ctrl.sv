// Start-up calibration and refresh sequencer of the GREST hold cell.
// After reset it samples the mid-scale line, then runs two 6-bit SAR searches on the
// buffer trim, the second with the comparator inputs swapped, and keeps the rounded
// average of the two codes. Each trial resamples the line with its code already set,
// so the coupling of a code change onto the floating hold node is trimmed out as it
// will be in every later refresh. After calibration each refresh request opens one
// five-cycle sample window.

`timescale 1ns / 1ps

module grest_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       refresh,
    input  logic       cmp,
    output logic       sample,
    output logic       strobe,
    output logic       swap,
    output logic       enable,
    output logic [5:0] trim,
    output logic       cal_done
);

    localparam int WAKE_CYCLES   = 2;
    localparam int SAMPLE_CYCLES = 5;
    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [2:0] {WAKE, ACQUIRE, SEARCH, IDLE, REFRESH} state_t;

    state_t     state;
    logic [2:0] count;
    logic [1:0] slot;
    logic [2:0] bit_index;
    logic       second;
    logic [5:0] code;
    logic [5:0] code_a;
    logic       refresh_last;
    logic       request;

    logic       keep;
    logic [5:0] decided;
    logic [6:0] code_sum;

    // comparator high means vout below vin; with the inputs swapped it reads the other way
    assign keep     = second ? ~cmp : cmp;
    assign decided  = keep ? code : (code & ~(6'd1 << bit_index));
    assign code_sum = {1'b0, code_a} + {1'b0, decided} + 7'd1;

    // refresh requests, held while calibration runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            refresh_last <= 1'b0;
            request      <= 1'b0;
        end else begin
            refresh_last <= refresh;

            // cleared as its window opens, so a request during a window gets the next one
            if (refresh && !refresh_last)
                request <= 1'b1;
            else if (state == IDLE)
                request <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAKE;
            count     <= '0;
            slot      <= '0;
            bit_index <= 3'd5;
            second    <= 1'b0;
            code      <= '0;
            code_a    <= '0;
            sample    <= 1'b0;
            strobe    <= 1'b0;
            swap      <= 1'b0;
            enable    <= 1'b0;
            trim      <= MID_CODE;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                WAKE: begin
                    enable <= 1'b1;
                    count  <= count + 3'd1;
                    if (count == WAKE_CYCLES - 1) begin
                        state  <= ACQUIRE;
                        count  <= '0;
                        sample <= 1'b1;
                    end
                end

                ACQUIRE: begin
                    count <= count + 3'd1;
                    if (count == SAMPLE_CYCLES - 1) begin
                        state     <= SEARCH;
                        slot      <= '0;
                        bit_index <= 3'd5;
                        code      <= MID_CODE;
                        trim      <= MID_CODE;
                    end
                end

                // slot 0 resamples with the trial code, slots 1 and 2 settle, slot 3 strobes
                SEARCH: begin
                    slot   <= slot + 2'd1;
                    sample <= 1'b0;
                    strobe <= (slot == 2'd2);
                    if (slot == 2'd3) begin
                        if (bit_index != 3'd0) begin
                            code      <= decided | (6'd1 << (bit_index - 3'd1));
                            trim      <= decided | (6'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            sample    <= 1'b1;
                        end else if (!second) begin
                            code_a    <= decided;
                            code      <= MID_CODE;
                            trim      <= MID_CODE;
                            bit_index <= 3'd5;
                            second    <= 1'b1;
                            swap      <= 1'b1;
                            sample    <= 1'b1;
                        end else begin
                            state    <= IDLE;
                            trim     <= code_sum[6:1];
                            swap     <= 1'b0;
                            enable   <= 1'b0;
                            cal_done <= 1'b1;
                        end
                    end
                end

                IDLE: begin
                    if (request) begin
                        state  <= REFRESH;
                        count  <= '0;
                        sample <= 1'b1;
                    end
                end

                REFRESH: begin
                    count <= count + 3'd1;
                    if (count == SAMPLE_CYCLES - 1) begin
                        state  <= IDLE;
                        sample <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
