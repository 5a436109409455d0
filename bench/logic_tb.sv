// Self-checking bench of the calibration logic around the real-number model.
`timescale 1ns/1ps

module logic_tb;

    localparam int         I = 0;
    localparam int         Q = 1;
    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam realtime    PERIOD = 2000.0;          // 500 kHz cal_clk
    localparam realtime    BIAS_DELAY = 4000.0;      // enable to bias_ok
    localparam realtime    STROBE_DELAY = 3000.0;    // trial bit to strobe
    localparam realtime    TOLERANCE = 1.0;          // the clock's resolution here

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       bias_ok = 1'b0;
    logic       cmp_i;
    logic       cmp_q;
    logic [5:0] code_i;
    logic [5:0] code_q;
    logic       rnd;
    logic       strobe;
    logic       cal_done;

    int failures = 0;
    int checks = 0;

    cal_logic logic_core (.*);

    azofrontend_model model (
        .code_i (code_i),
        .code_q (code_q),
        .rnd    (rnd),
        .strobe (strobe),
        .cmp_i  (cmp_i),
        .cmp_q  (cmp_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    // RECORD OF ONE RUN
    realtime    enable_time;
    realtime    bias_time;
    realtime    search_start;
    realtime    done_time;
    realtime    edge_times [$];
    logic [1:0] edge_decisions [$];   // cmp_i, cmp_q just before the edge
    logic [5:0] edge_codes_i [$];     // codes just after the edge
    logic [5:0] edge_codes_q [$];
    realtime    strobe_times [$];
    logic       strobe_rnd [$];

    always @(posedge clk) begin
        edge_times.push_back($realtime);
        edge_decisions.push_back({cmp_i, cmp_q});
        #1;
        edge_codes_i.push_back(code_i);
        edge_codes_q.push_back(code_q);
    end

    always @(posedge strobe) begin
        strobe_times.push_back($realtime);
        strobe_rnd.push_back(rnd);
    end

    always @(posedge bias_ok) bias_time = $realtime;
    always @(posedge rnd) search_start = $realtime;
    always @(posedge cal_done) done_time = $realtime;

    function automatic void clear_record();
        edge_times.delete();
        edge_decisions.delete();
        edge_codes_i.delete();
        edge_codes_q.delete();
        strobe_times.delete();
        strobe_rnd.delete();
        search_start = -1.0;
        done_time = -1.0;
    endfunction

    // CHECKS
    function automatic void check(bit passed, string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAILED: %s", what);
        end
    endfunction

    // MODEL HELPERS
    real nominal_i_n [2];
    real lsb_current [2];

    function automatic void set_offset(int channel, real units);
        model.i_n[channel] = nominal_i_n[channel] + units * lsb_current[channel];
    endfunction

    function automatic real quiet_output(int channel, logic [5:0] code, logic rounding);
        return model.dc_output(channel, code, rounding, 0.0, 0.0);
    endfunction

    // Ideal search on the model's DC output: a bit stays when the output with the rounding
    // unit lies above the comparator's offset.
    function automatic logic [5:0] ideal_code(int channel);
        logic [5:0] code;
        code = 6'b000000;
        for (int k = 5; k >= 0; k--) begin
            code[k] = 1'b1;
            if (!(quiet_output(channel, code, 1'b1) > model.cmp_offset[channel])) code[k] = 1'b0;
        end
        return code;
    endfunction

    function automatic logic [5:0] code_of(int channel);
        return channel == I ? code_i : code_q;
    endfunction

    // ENABLE SEQUENCE
    // enable rises on a falling clock edge, as in the command benches, and bias_ok 4 us later
    task automatic power_down();
        enable = 1'b0;
        bias_ok = 1'b0;
    endtask

    task automatic start();
        clear_record();
        @(negedge clk) enable = 1'b1;
        enable_time = $realtime;
        #(BIAS_DELAY) bias_ok = 1'b1;
    endtask

    task automatic wait_done(string name, output bit finished);
        for (int cycle = 0; cycle < 100 && cal_done !== 1'b1; cycle++) @(posedge clk);
        #10;
        finished = cal_done === 1'b1;
        check(finished, $sformatf("%s: cal_done did not rise within 200 us of enable", name));
    endtask

    task automatic calibrate(string name, output bit finished);
        power_down();
        #(3 * PERIOD);
        check(code_i === MID_SCALE && code_q === MID_SCALE && cal_done === 1'b0 && rnd === 1'b0,
              $sformatf("%s: codes not mid-scale or cal_done high with enable low", name));
        start();
        wait_done(name, finished);
    endtask

    // SEARCH TIMING
    // Edges are counted from the rising cal_clk edge at which rnd rises and the MSB trial is set,
    // which is edge 1. The trial for bit 5 - j is set on edge 2j + 1, the strobe follows 3 us later
    // and the decision is stored on edge 2j + 3, so the LSB lands on edge 13 with cal_done.
    task automatic check_search_timing(string name);
        int         start_index;
        int         edges_after_bias;
        int         trial_edge;
        int         bit_index;
        logic [5:0] below;
        logic [5:0] trial_i;
        logic [5:0] trial_q;
        logic [5:0] held_i;
        logic [5:0] held_q;
        logic [5:0] stored_i;
        logic [5:0] stored_q;
        logic [1:0] decision;

        start_index = -1;
        foreach (edge_times[k])
            if (edge_times[k] == search_start) start_index = k;
        check(start_index >= 0, $sformatf("%s: no clock edge starts the search", name));
        check(start_index < 0 || start_index + 12 < edge_codes_i.size(),
              $sformatf("%s: the search ended before its thirteenth edge", name));
        if (start_index < 0 || start_index + 12 >= edge_codes_i.size()) return;

        check(done_time == edge_times[start_index + 12],
              $sformatf("%s: cal_done at %0t, not on edge 13 of the search at %0t",
                        name, done_time, edge_times[start_index + 12]));
        // bias_ok passes two flip-flops and IDLE takes one edge before the four cycles of wait
        edges_after_bias = 0;
        foreach (edge_times[k])
            if (edge_times[k] > bias_time && edge_times[k] <= search_start) edges_after_bias++;
        check(edges_after_bias == 7,
              $sformatf("%s: search starts on edge %0d after bias_ok, expected 7", name, edges_after_bias));
        check(done_time - enable_time >= 34000.0 && done_time - enable_time <= 42000.0,
              $sformatf("%s: cal_done %0.3f us after enable, expected about 38 us",
                        name, (done_time - enable_time) * 1e-3));

        check(strobe_times.size() == 6,
              $sformatf("%s: %0d strobes in the search, expected 6", name, strobe_times.size()));

        for (int j = 0; j < 6; j++) begin
            bit_index = 5 - j;
            below = (6'd1 << bit_index) - 6'd1;
            trial_edge = start_index + 2 * j;
            trial_i = edge_codes_i[trial_edge];
            trial_q = edge_codes_q[trial_edge];
            held_i = edge_codes_i[trial_edge + 1];
            held_q = edge_codes_q[trial_edge + 1];
            stored_i = edge_codes_i[trial_edge + 2];
            stored_q = edge_codes_q[trial_edge + 2];
            decision = edge_decisions[trial_edge + 2];

            // trial set
            check(trial_i[bit_index] === 1'b1 && trial_q[bit_index] === 1'b1
                  && ((trial_i | trial_q) & below) === 6'b000000,
                  $sformatf("%s: trial bit %0d not set alone on edge %0d", name, bit_index, 2 * j + 1));

            // strobe
            if (j < strobe_times.size()) begin
                check($abs(strobe_times[j] - edge_times[trial_edge] - STROBE_DELAY) <= TOLERANCE,
                      $sformatf("%s: strobe %0d comes %0.1f ns after its trial bit", name, j + 1,
                                strobe_times[j] - edge_times[trial_edge]));
                check(strobe_rnd[j] === 1'b1, $sformatf("%s: rnd low at strobe %0d", name, j + 1));
            end

            // no change on the edge between, so one decision every two cycles
            check(held_i === trial_i && held_q === trial_q,
                  $sformatf("%s: codes changed on edge %0d between decisions", name, 2 * j + 2));

            // decision stored
            check(stored_i[bit_index] === decision[1] && stored_q[bit_index] === decision[0],
                  $sformatf("%s: decision for bit %0d not stored on edge %0d", name, bit_index, 2 * j + 3));
        end

        check(rnd === 1'b0, $sformatf("%s: rnd still high at cal_done", name));
    endtask

    // FINAL CODES
    task automatic check_codes(string name);
        logic [5:0] expected;
        real        residual;
        real        half_step;

        for (int channel = I; channel <= Q; channel++) begin
            expected = ideal_code(channel);
            check(code_of(channel) === expected,
                  $sformatf("%s: code_%s %b, expected %b", name, channel == I ? "i" : "q",
                            code_of(channel), expected));

            // The residual is only bounded inside the range.
            if (expected != 6'b000000 && expected != 6'b111111) begin
                residual = quiet_output(channel, code_of(channel), 1'b0);
                half_step = 0.5 * $abs(quiet_output(channel, code_of(channel) + 6'd1, 1'b0)
                                       - quiet_output(channel, code_of(channel), 1'b0));
                check($abs(residual) <= half_step + $abs(model.cmp_offset[channel]) + 1e-9,
                      $sformatf("%s: residual %0.4f mV on %s beyond half a step and the comparator offset",
                                name, residual * 1e3, channel == I ? "i" : "q"));
            end
        end
    endtask

    // SEARCH OVER KNOWN OFFSETS
    // Offsets are in units of the LSB current on n. Each case keeps every decision at least 0.3 mV
    // from its threshold, far beyond the settling error after 3 us.
    task automatic search_case(string name, real units_i, real units_q,
                               real offset_i = 0.0, real offset_q = 0.0);
        bit finished;
        set_offset(I, units_i);
        set_offset(Q, units_q);
        model.cmp_offset[I] = offset_i;
        model.cmp_offset[Q] = offset_q;
        calibrate(name, finished);
        if (finished) begin
            check_search_timing(name);
            check_codes(name);
        end
        model.cmp_offset[I] = 0.0;
        model.cmp_offset[Q] = 0.0;
    endtask

    task automatic check_search();
        search_case("offsets +21 and -37 units", 21, -37);
        search_case("offsets -5 and +45 units", -5, 45);
        search_case("offsets +10.5 and -12.5 units", 10.5, -12.5);
        search_case("offsets near the ends", 61, -61);
        search_case("offsets at the ends", 63, -63);
        search_case("offsets beyond the range", 90, -90);
        search_case("offsets beyond the range, swapped", -90, 90);
        search_case("comparator offsets", 11, -11, 1.5e-3, -0.7e-3);
    endtask

    // MODEL PINS AGAINST ITS DC OUTPUT
    task automatic check_settling();
        real expected;
        set_offset(I, 21);
        set_offset(Q, -37);
        #(25 * PERIOD);
        for (int channel = I; channel <= Q; channel++) begin
            expected = quiet_output(channel, code_of(channel), rnd);
            check($abs(model.v_p[channel] - model.v_n[channel] - expected) < 1e-6,
                  $sformatf("pins of %s settle %0.4f mV from the DC output", channel == I ? "i" : "q",
                            (model.v_p[channel] - model.v_n[channel] - expected) * 1e3));
        end

        model.rf_amplitude = 5e-3;
        model.rf_phase = 0.5;
        #(25 * PERIOD);
        for (int channel = I; channel <= Q; channel++) begin
            expected = model.dc_output(channel, code_of(channel), rnd, 5e-3, 0.5);
            check($abs(model.v_p[channel] - model.v_n[channel] - expected) < 1e-6,
                  $sformatf("pins of %s with RF settle %0.4f mV from the DC output", channel == I ? "i" : "q",
                            (model.v_p[channel] - model.v_n[channel] - expected) * 1e3));
        end
        model.rf_amplitude = 0.0;
    endtask

    // ENABLE DROPPED IN THE SEARCH
    task automatic check_restart();
        bit finished;
        set_offset(I, 21);
        set_offset(Q, -37);
        power_down();
        #(3 * PERIOD);
        start();
        repeat (3) @(posedge strobe);
        #500;
        check(cal_done === 1'b0 && rnd === 1'b1, "restart: search not running at the third strobe");

        power_down();
        #10;
        check(code_i === MID_SCALE && code_q === MID_SCALE, "restart: codes not mid-scale once enable fell");
        check(cal_done === 1'b0 && rnd === 1'b0 && strobe === 1'b0,
              "restart: cal_done, rnd or strobe high once enable fell");

        // new offsets while enable is low, so the second search cannot reuse the first
        set_offset(I, -29);
        set_offset(Q, 17);
        repeat (4) begin
            @(negedge clk);
            check(code_i === MID_SCALE && code_q === MID_SCALE && cal_done === 1'b0,
                  "restart: codes left mid-scale or cal_done rose with enable low");
        end

        start();
        wait_done("restart", finished);
        if (finished) begin
            check_search_timing("restart");
            check_codes("restart");
        end
    endtask

    // BIAS_OK DIP AFTER CALIBRATION
    task automatic check_bias_dip();
        logic [5:0] held_i;
        logic [5:0] held_q;
        int         strobes;

        held_i = code_i;
        held_q = code_q;
        strobes = strobe_times.size();
        check(cal_done === 1'b1, "bias dip: cal_done low before the dip");

        bias_ok = 1'b0;
        repeat (6) begin
            @(negedge clk);
            check(code_i === held_i && code_q === held_q && cal_done === 1'b1,
                  "bias dip: codes or cal_done changed while bias_ok was low");
        end
        bias_ok = 1'b1;
        repeat (20) begin
            @(negedge clk);
            check(code_i === held_i && code_q === held_q && cal_done === 1'b1,
                  "bias dip: codes or cal_done changed after bias_ok returned");
        end
        check(strobe_times.size() == strobes && rnd === 1'b0, "bias dip: a new search started");
    endtask

    // STUCK COMPARATORS
    // Every trial bit stays with the comparator stuck high, and none with it stuck low.
    logic stuck_i;
    logic stuck_q;

    task automatic stuck_case(string name, logic level_i, logic level_q);
        bit finished;
        set_offset(I, 0);
        set_offset(Q, 0);
        stuck_i = level_i;
        stuck_q = level_q;
        force model.cmp_i = stuck_i;
        force model.cmp_q = stuck_q;
        calibrate(name, finished);
        check(code_i === {6{level_i}} && code_q === {6{level_q}},
              $sformatf("%s: codes %b and %b, expected %b and %b", name, code_i, code_q,
                        {6{level_i}}, {6{level_q}}));
        check(rnd === 1'b0, $sformatf("%s: rnd high at the end", name));
        release model.cmp_i;
        release model.cmp_q;
    endtask

    task automatic check_stuck();
        stuck_case("i stuck high, q stuck low", 1'b1, 1'b0);
        stuck_case("i stuck low, q stuck high", 1'b0, 1'b1);
    endtask

    // WATCHDOG
    initial begin
        #5ms;
        $display("FAILED: bench did not finish within 5 ms");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $fatal(1, "logic bench hung");
    end

    initial begin
        wait (model.parameters_loaded);
        for (int channel = I; channel <= Q; channel++) begin
            nominal_i_n[channel] = model.i_n[channel];
            lsb_current[channel] = model.dac_n0[channel][0];
        end

        check_search();
        check_settling();
        check_restart();
        check_bias_dip();
        check_stuck();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
