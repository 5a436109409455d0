// Flat-vector wrapper of the calibration logic for ngspice's d_cosim.
`timescale 1ns/1ps

module cal_logic_cosim (
    input  logic [4:0]  in,    // clk enable bias_ok cmp_i cmp_q
    output logic [14:0] out    // code_i[5:0] code_q[5:0] rnd strobe cal_done
);

    logic enable;

`ifdef HOLD_RESET
    // LO-running benches keep the logic in reset, at the mid-scale codes that precede calibration.
    // The step from unknown to 0 is the edge that resets the registers.
    initial begin
        enable = 1'bx;
        #1 enable = 1'b0;
    end
`else
    assign enable = in[3];
`endif

    cal_logic logic_core (
        .clk      (in[4]),
        .enable   (enable),
        .bias_ok  (in[2]),
        .cmp_i    (in[1]),
        .cmp_q    (in[0]),
        .code_i   (out[14:9]),
        .code_q   (out[8:3]),
        .rnd      (out[2]),
        .strobe   (out[1]),
        .cal_done (out[0])
    );

endmodule
