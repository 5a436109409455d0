// Code and strobe schedule that stands in for the calibration logic in the parameter run.
`timescale 1ns/1ps

module parameter_driver (
    input  logic [4:0]  in,    // clk enable bias_ok cmp_i cmp_q
    output logic [14:0] out    // code_i[5:0] code_q[5:0] rnd strobe cal_done
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic [5:0] code;
    logic       rnd;
    logic       strobe;

    assign out = {code, code, rnd, strobe, 1'b0};

    // SCHEDULE
    // Times match bench/parameters.sp: the LO window up to 10 ns, every bit and the rounding unit
    // high from 12 ns, every bit low from 24 ns, then mid-scale and a strobe every 60 ns from 40 ns.
    // The weak tail integrates slowly at ss: with 8 ns strobes the decisions there followed the last
    // one, while 24 ns, 40 ns and 160 ns gave the same offsets within 1 uV.
    initial begin
        code = MID_SCALE;
        rnd = 1'b0;
        strobe = 1'b0;
        #12 code = 6'b111111;
        rnd = 1'b1;
        #12 code = 6'b000000;
        rnd = 1'b0;
        #12 code = MID_SCALE;
        #4;
        forever begin
            strobe = 1'b1;
            #24 strobe = 1'b0;
            #36;
        end
    end

endmodule
