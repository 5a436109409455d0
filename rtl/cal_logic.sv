// Start-up offset calibration: successive approximation on I and Q in parallel.
`timescale 1ns/1ps

module cal_logic (
    input  logic       clk,        // cal_clk, 500 kHz
    input  logic       enable,
    input  logic       bias_ok,
    input  logic       cmp_i,      // high: bb_ip above bb_in
    input  logic       cmp_q,
    output logic [5:0] code_i,
    output logic [5:0] code_q,
    output logic       rnd,        // extra DAC unit, search only
    output logic       strobe,     // comparator clock
    output logic       cal_done
);

    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam int WAIT_CYCLES = 4;

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic [1:0] bias_sync;
    logic [2:0] wait_count;
    logic [2:0] bit_index;
    logic       decide;

    wire reset_n = reset_sync[1];

    // RESET RELEASE
    // Enable alone resets the logic. A dip of bias_ok after calibration must not erase the codes.
    always_ff @(posedge clk or negedge enable)
        if (!enable) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};

    // BIAS_OK SYNCHRONISER
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) bias_sync <= 2'b00;
        else          bias_sync <= {bias_sync[0], bias_ok};

    // SEQUENCE
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            wait_count <= '0;
            bit_index  <= 3'd5;
            decide     <= 1'b0;
            rnd        <= 1'b0;
            cal_done   <= 1'b0;
            code_i     <= MID_SCALE;
            code_q     <= MID_SCALE;
        end else begin
            case (state)
                IDLE:
                    if (bias_sync[1]) begin
                        state      <= SETTLE;
                        wait_count <= '0;
                    end

                SETTLE:
                    if (wait_count == WAIT_CYCLES - 1) begin
                        state     <= SEARCH;
                        code_i    <= MID_SCALE;
                        code_q    <= MID_SCALE;
                        bit_index <= 3'd5;
                        rnd       <= 1'b1;
                        decide    <= 1'b0;
                    end else begin
                        wait_count <= wait_count + 3'd1;
                    end

                SEARCH:
                    if (!decide) begin
                        decide <= 1'b1;
                    end else begin
                        decide            <= 1'b0;
                        code_i[bit_index] <= cmp_i;
                        code_q[bit_index] <= cmp_q;
                        if (bit_index == 3'd0) begin
                            state    <= DONE;
                            rnd      <= 1'b0;
                            cal_done <= 1'b1;
                        end else begin
                            bit_index             <= bit_index - 3'd1;
                            code_i[bit_index - 1] <= 1'b1;
                            code_q[bit_index - 1] <= 1'b1;
                        end
                    end

                default: ;
            endcase
        end

    // COMPARATOR STROBE
    // High for the low half of each decision cycle, so the comparator fires on the falling edge
    // 3 us after the trial bit was set and has settled before the next rising edge stores it.
    assign strobe = decide & ~clk;

endmodule
