// Command bench of the real-number model with the calibration logic around it.
`timescale 1ns/1ps

module model_tb;

    localparam int         I = 0;
    localparam int         Q = 1;
    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam real        PI = 3.14159265358979;
    localparam real        SOURCE_OHMS = 100.0;   // differential RF source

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

    cal_logic logic_core (.*);

    azofrontend_model model (
        .code_i (code_i),
        .code_q (code_q),
        .rnd    (rnd),
        .strobe (strobe),
        .cmp_i  (cmp_i),
        .cmp_q  (cmp_q)
    );

    // 500 kHz cal_clk
    always #1000 clk = ~clk;

    realtime done_time;
    always @(posedge cal_done) done_time = $realtime;

    task automatic report(string name, real number);
        $display("%s = %.9g", name, number);
    endtask

    function automatic real mv(real volts);
        return volts * 1e3;
    endfunction

    function automatic real quiet_output(int channel, logic [5:0] code);
        return model.dc_output(channel, code, 1'b0, 0.0, 0.0);
    endfunction

    // DAC FIGURES
    function automatic real dac_range(int channel);
        real up;
        real down;
        up = $abs(quiet_output(channel, 6'b111111) - quiet_output(channel, MID_SCALE));
        down = $abs(quiet_output(channel, 6'b000000) - quiet_output(channel, MID_SCALE));
        return up < down ? up : down;
    endfunction

    function automatic real dac_step();
        real largest;
        largest = 0.0;
        for (int channel = I; channel <= Q; channel++)
            for (int code = 0; code < 63; code++)
                largest = $max(largest, $abs(quiet_output(channel, 6'(code + 1)) - quiet_output(channel, 6'(code))));
        return largest;
    endfunction

    // GAIN
    // Pin amplitude for N dBm available from the differential source
    function automatic real pin_amplitude(real dbm);
        return model.a_in * $sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    function automatic real output_change(int channel, real amplitude, real phase);
        return model.dc_output(channel, MID_SCALE, 1'b0, amplitude, phase) - quiet_output(channel, MID_SCALE);
    endfunction

    function automatic real gain_db(real dbm);
        real amplitude;
        amplitude = pin_amplitude(dbm);
        return 20.0 * $log10($hypot(output_change(I, amplitude, 0.0), output_change(Q, amplitude, 0.0)) / amplitude);
    endfunction

    function automatic real channel_gain_db(int channel, real dbm);
        real amplitude;
        amplitude = pin_amplitude(dbm);
        return 20.0 * $log10($hypot(output_change(channel, amplitude, 0.0),
                                    output_change(channel, amplitude, PI / 2.0)) / amplitude);
    endfunction

    // CALIBRATE
    task automatic calibrate();
        realtime enable_time;
        real     residual [2];
        real     untrimmed [2];
        real     full_scale [2];

        #10000 enable = 1'b1;
        enable_time = $realtime;
        #4000 bias_ok = 1'b1;

        for (int cycle = 0; cycle < 100 && cal_done !== 1'b1; cycle++) @(posedge clk);
        if (cal_done !== 1'b1 || done_time - enable_time > 200000.0)
            $fatal(1, "cal_done did not rise within 200 us of enable");

        report("cal_time_us", (done_time - enable_time) * 1e-3);
        $display("code_i = %0d", code_i);
        $display("code_q = %0d", code_q);

        for (int channel = I; channel <= Q; channel++) begin
            residual[channel] = mv(quiet_output(channel, channel == I ? code_i : code_q));
            untrimmed[channel] = mv(quiet_output(channel, MID_SCALE));
            full_scale[channel] = mv(dac_range(channel));
        end
        report("residual_i_signed_mv", residual[I]);
        report("residual_q_signed_mv", residual[Q]);
        report("residual_mv", $max($abs(residual[I]), $abs(residual[Q])));
        report("offset_before_i_signed_mv", untrimmed[I]);
        report("offset_before_q_signed_mv", untrimmed[Q]);
        report("selfmix_i_mv", mv(model.selfmix_output(I)));
        report("selfmix_q_mv", mv(model.selfmix_output(Q)));
        report("dac_range_i_mv", full_scale[I]);
        report("dac_range_q_mv", full_scale[Q]);
        report("dac_range_mv", $min(full_scale[I], full_scale[Q]));
        report("dac_step_mv", mv(dac_step()));
        report("pole_khz", $min(model.pole_frequency(I), model.pole_frequency(Q)) * 1e-3);
    endtask

    // GAIN MODE
    task automatic gain(real dbm);
        real channel_gain [2];
        channel_gain[I] = channel_gain_db(I, dbm);
        channel_gain[Q] = channel_gain_db(Q, dbm);
        report("rf_dbm", dbm);
        report("gain_db", gain_db(dbm));
        report("gain_i_db", channel_gain[I]);
        report("gain_q_db", channel_gain[Q]);
        report("iq_mismatch_db", $abs(channel_gain[I] - channel_gain[Q]));
    endtask

    // LINEARITY
    // The settled output with the swing, I and Q combined at RF 0 deg, against the linear extrapolation
    // of its -60 dBm gain
    real quiet_settled [2];

    function automatic real settled_change(int channel, real amplitude);
        return model.swing_output(channel, MID_SCALE, amplitude, 0.0) - quiet_settled[channel];
    endfunction

    function automatic real settled_gain_db(real dbm);
        real amplitude;
        amplitude = pin_amplitude(dbm);
        return 20.0 * $log10($hypot(settled_change(I, amplitude), settled_change(Q, amplitude)) / amplitude);
    endfunction

    function automatic real lowest_pin(real amplitude);
        real lowest;
        lowest = model.vdd;
        for (int channel = I; channel <= Q; channel++) begin
            void'(model.swing_output(channel, MID_SCALE, amplitude, 0.0));
            lowest = $min(lowest, $min(model.swing_pin_p[channel], model.swing_pin_n[channel]));
        end
        return lowest;
    endfunction

    // Quarter-dB steps from -60 dBm find the first fall of 1 dB, and bisection places it.
    task automatic linearity();
        string path;
        real   target;
        real   low;
        real   high;
        real   middle;
        real   level;
        real   amplitude;

        if (!$value$plusargs("swing=%s", path))
            $fatal(1, "linearity mode needs +swing=FILE, the table of the clamped-pin runs");
        model.read_swing(path);
        for (int channel = I; channel <= Q; channel++)
            quiet_settled[channel] = model.swing_output(channel, MID_SCALE, 0.0, 0.0);
        // one level only, for a sweep
        if ($value$plusargs("rf_dbm=%f", level)) begin
            report("rf_dbm", level);
            report("settled_gain_db", settled_gain_db(level));
            report("gain_small_db", settled_gain_db(-60.0));
            return;
        end

        target = settled_gain_db(-60.0) - 1.0;
        high = -60.0;
        for (int step = 1; step <= 280 && settled_gain_db(high) > target; step++)
            high = -60.0 + 0.25 * step;
        if (settled_gain_db(high) > target)
            $fatal(1, "the settled gain did not fall by 1 dB up to +10 dBm");
        low = high - 0.25;
        repeat (30) begin
            middle = 0.5 * (low + high);
            if (settled_gain_db(middle) > target) low = middle;
            else high = middle;
        end

        amplitude = pin_amplitude(0.5 * (low + high));
        report("p1db_dbm", 0.5 * (low + high));
        report("gain_small_db", target + 1.0);
        report("swing_i_v", $abs(settled_change(I, amplitude)));
        report("swing_q_v", $abs(settled_change(Q, amplitude)));
        report("swing_v", $hypot(settled_change(I, amplitude), settled_change(Q, amplitude)));
        report("pin_low_v", lowest_pin(amplitude));
    endtask

    initial begin
        string mode;
        real   dbm;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode given, expected calibrate, gain or linearity");
        dbm = -50.0;
        void'($value$plusargs("rf_dbm=%f", dbm));
        wait (model.parameters_loaded);

        if (mode == "calibrate") calibrate();
        else if (mode == "gain") gain(dbm);
        else if (mode == "linearity") linearity();
        else $fatal(1, "unknown mode %s, expected calibrate, gain or linearity", mode);
        $finish;
    end

endmodule
