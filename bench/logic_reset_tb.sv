// Reset test of the calibration logic: every output must be known once enable has been low.
`timescale 1ns/1ps

module logic_reset_tb;

    logic       clk;
    logic       enable;
    logic       bias_ok;
    logic       cmp_i;
    logic       cmp_q;
    logic [5:0] code_i;
    logic [5:0] code_q;
    logic       rnd;
    logic       strobe;
    logic       cal_done;
    int         unknown;
    int         checks;

    cal_logic dut (.*);

    // 500 kHz calibration clock
    initial begin
        clk = 1'b0;
        forever #1000 clk = ~clk;
    end

    task automatic check_known(input string when);
        logic [15:0] outputs;
        outputs = {code_i, code_q, rnd, strobe, cal_done, 1'b0};
        checks++;
        if ($isunknown(outputs)) begin
            unknown++;
            $display("unknown output %s: code_i=%b code_q=%b rnd=%b strobe=%b cal_done=%b",
                     when, code_i, code_q, rnd, strobe, cal_done);
        end
    endtask

    // INPUTS START UNKNOWN
    // The comparators and bias_ok stay unknown through reset, as they are before the bias is up.
    initial begin
        unknown = 0;
        checks = 0;
        enable = 1'bx;
        bias_ok = 1'bx;
        cmp_i = 1'bx;
        cmp_q = 1'bx;

        #500 enable = 1'b0;
        #10;
        check_known("right after enable fell");
        repeat (2) @(negedge clk) check_known("during reset");
        if (code_i !== 6'b100000 || code_q !== 6'b100000 || cal_done !== 1'b0) begin
            unknown++;
            $display("reset state is not mid-scale with cal_done low");
        end

        // RELEASE AND A WHOLE SEARCH
        bias_ok = 1'b0;
        cmp_i = 1'b1;
        cmp_q = 1'b0;
        @(negedge clk) enable = 1'b1;
        repeat (3) @(negedge clk) check_known("before bias_ok");
        bias_ok = 1'b1;
        repeat (30) @(negedge clk) check_known("during the sequence");
        if (cal_done !== 1'b1) begin
            unknown++;
            $display("cal_done did not rise");
        end

        // ENABLE LOW AGAIN
        @(posedge clk) #300 enable = 1'b0;
        #10 check_known("after enable fell again");
        if (cal_done !== 1'b0 || code_i !== 6'b100000) begin
            unknown++;
            $display("enable low did not reset the codes");
        end

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
