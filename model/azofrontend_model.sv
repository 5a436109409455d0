// Real-number model of one receiver channel pair with its offset DACs and comparators.
`timescale 1ns/1ps

module azofrontend_model (
    input  logic [5:0] code_i,
    input  logic [5:0] code_q,
    input  logic       rnd,
    input  logic       strobe,
    output logic       cmp_i,
    output logic       cmp_q
);

    localparam int  I = 0;
    localparam int  Q = 1;
    localparam int  BITS = 6;
    localparam real STEP_NS = 5.0;
    localparam real PI = 3.14159265358979;

    // RF AT THE PINS
    // The bench sets these. The phasor is sine-referenced: P is Re(P) sin(wt) + Im(P) cos(wt).
    real rf_amplitude = 0.0;   // differential peak, V
    real rf_phase = 0.0;       // rad

    // PINS
    real v_p [2];              // bb_ip, bb_qp
    real v_n [2];              // bb_in, bb_qn
    bit  parameters_loaded = 1'b0;

    // PARAMETERS
    real vdd;
    real r_p [2];
    real r_n [2];
    real c_pin;
    real c_diff;
    real i_p [2];              // static currents, self-mixing removed
    real i_n [2];
    real ro_p [2];             // node output resistance with the LO running
    real ro_n [2];
    real v_ref_p [2];          // pin voltages at which the static currents were read
    real v_ref_n [2];
    real dac_p1 [2][BITS];     // bit high, drawn from p
    real dac_n1 [2][BITS];
    real dac_p0 [2][BITS];     // bit low
    real dac_n0 [2][BITS];
    real rnd_unit [2];         // on n during the search
    real g_re [2];             // conversion transconductance, A/V
    real g_im [2];
    real a_lna_re;
    real a_lna_im;
    real a_in;                 // RF pin amplitude per source EMF
    real k3;                   // 1/V^2
    real k5;                   // 1/V^4
    real leak_re;              // LO leakage at the mixer inputs, V
    real leak_im;
    real cmp_offset [2];

    // PARAMETER TABLE
    function automatic string channel_name(int channel);
        return channel == I ? "i" : "q";
    endfunction

    string parameter_names [$];
    real   parameter_values [$];

    function automatic void define(string name, real nominal);
        parameter_names.push_back(name);
        parameter_values.push_back(nominal);
    endfunction

    function automatic int parameter_index(string name);
        foreach (parameter_names[k])
            if (parameter_names[k] == name) return k;
        return -1;
    endfunction

    function automatic real value(string name);
        return parameter_values[parameter_index(name)];
    endfunction

    function automatic void define_nominal();
        define("vdd", 1.2);
        for (int c = I; c <= Q; c++) begin
            define($sformatf("r_%sp", channel_name(c)), 6300.0);
            define($sformatf("r_%sn", channel_name(c)), 6300.0);
        end
        define("c_pin", 2.2e-12);
        define("c_diff", 30e-12);
        for (int c = I; c <= Q; c++) begin
            define($sformatf("i_%sp", channel_name(c)), 52e-6);
            define($sformatf("i_%sn", channel_name(c)), 52e-6);
            define($sformatf("ro_%sp", channel_name(c)), 100e3);
            define($sformatf("ro_%sn", channel_name(c)), 100e3);
            define($sformatf("v_%sp", channel_name(c)), 0.87);
            define($sformatf("v_%sn", channel_name(c)), 0.87);
        end
        for (int c = I; c <= Q; c++)
            for (int k = 0; k < BITS; k++) begin
                define($sformatf("dac_%s%0d_p1", channel_name(c), k), 0.16e-6 * 2.0 ** k);
                define($sformatf("dac_%s%0d_n1", channel_name(c), k), 0.0);
                define($sformatf("dac_%s%0d_p0", channel_name(c), k), 0.0);
                define($sformatf("dac_%s%0d_n0", channel_name(c), k), 0.16e-6 * 2.0 ** k);
            end
        define("rnd_i", 0.16e-6);
        define("rnd_q", 0.16e-6);
        define("g_i_re", 1.0e-3);
        define("g_i_im", 0.0);
        define("g_q_re", 0.0);
        define("g_q_im", -1.0e-3);
        define("a_lna_re", 5.0);
        define("a_lna_im", 0.0);
        define("a_in", 0.5);
        define("k3", 0.5);
        define("k5", 0.0);
        define("leak_re", 0.0);
        define("leak_im", 0.0);
        define("cmp_i_offset", 0.0);
        define("cmp_q_offset", 0.0);
    endfunction

    // PARAMETER FILE
    // Every parameter must be set exactly once, so a file from an older model cannot pass silently.
    task automatic read_parameters(string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string extra;
        real   number;
        bit    seen [$];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open parameter file %s", path);
        foreach (parameter_names[k]) seen.push_back(1'b0);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            // comment and line end
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#" || line[k] == 8'd10 || line[k] == 8'd13) begin
                    line = line.substr(0, k - 1);
                    break;
                end

            fields = $sscanf(line, "%s %g %s", name, number, extra);
            if (fields <= 0) continue;
            if (fields != 2 || number != number)
                $fatal(1, "%s line %0d is not a name and a number: %s", path, line_number, line);

            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "%s line %0d: parameter %s is set twice", path, line_number, name);
            seen[index] = 1'b1;
            parameter_values[index] = number;
        end
        $fclose(file);

        foreach (seen[k])
            if (!seen[k])
                $fatal(1, "%s leaves parameter %s unset", path, parameter_names[k]);
    endtask

    function automatic void apply_parameters();
        vdd = value("vdd");
        c_pin = value("c_pin");
        c_diff = value("c_diff");
        for (int c = I; c <= Q; c++) begin
            r_p[c] = value($sformatf("r_%sp", channel_name(c)));
            r_n[c] = value($sformatf("r_%sn", channel_name(c)));
            i_p[c] = value($sformatf("i_%sp", channel_name(c)));
            i_n[c] = value($sformatf("i_%sn", channel_name(c)));
            ro_p[c] = value($sformatf("ro_%sp", channel_name(c)));
            ro_n[c] = value($sformatf("ro_%sn", channel_name(c)));
            v_ref_p[c] = value($sformatf("v_%sp", channel_name(c)));
            v_ref_n[c] = value($sformatf("v_%sn", channel_name(c)));
            for (int k = 0; k < BITS; k++) begin
                dac_p1[c][k] = value($sformatf("dac_%s%0d_p1", channel_name(c), k));
                dac_n1[c][k] = value($sformatf("dac_%s%0d_n1", channel_name(c), k));
                dac_p0[c][k] = value($sformatf("dac_%s%0d_p0", channel_name(c), k));
                dac_n0[c][k] = value($sformatf("dac_%s%0d_n0", channel_name(c), k));
            end
            rnd_unit[c] = value($sformatf("rnd_%s", channel_name(c)));
            g_re[c] = value($sformatf("g_%s_re", channel_name(c)));
            g_im[c] = value($sformatf("g_%s_im", channel_name(c)));
            cmp_offset[c] = value($sformatf("cmp_%s_offset", channel_name(c)));
        end
        a_lna_re = value("a_lna_re");
        a_lna_im = value("a_lna_im");
        a_in = value("a_in");
        k3 = value("k3");
        k5 = value("k5");
        leak_re = value("leak_re");
        leak_im = value("leak_im");

        for (int c = I; c <= Q; c++) begin
            if (!(r_p[c] > 0.0 && r_n[c] > 0.0))
                $fatal(1, "load resistances of channel %s must be positive", channel_name(c));
            if (!(ro_p[c] > 0.0 && ro_n[c] > 0.0))
                $fatal(1, "output resistances of channel %s must be positive", channel_name(c));
        end
        if (!(c_pin >= 0.0 && c_diff >= 0.0 && c_pin + c_diff > 0.0))
            $fatal(1, "c_pin and c_diff must be non-negative and not both zero");
    endfunction

    // MIXER
    // Re(g (Xc + L)), with X = a_lna A exp(j theta) and Xc = X (1 - k3 |X|^2 - k5 |X|^4)
    function automatic real mixer_current(int channel, real amplitude, real phase);
        real x_re;
        real x_im;
        real compression;
        x_re = amplitude * (a_lna_re * $cos(phase) - a_lna_im * $sin(phase));
        x_im = amplitude * (a_lna_re * $sin(phase) + a_lna_im * $cos(phase));
        compression = 1.0 - k3 * (x_re ** 2 + x_im ** 2) - k5 * (x_re ** 2 + x_im ** 2) ** 2;
        return g_re[channel] * (x_re * compression + leak_re)
             - g_im[channel] * (x_im * compression + leak_im);
    endfunction

    // NODE CURRENTS
    function automatic real current_p(int channel, logic [5:0] code, real amplitude, real phase);
        real sum;
        sum = i_p[channel];
        for (int k = 0; k < BITS; k++)
            sum += code[k] ? dac_p1[channel][k] : dac_p0[channel][k];
        return sum - 0.5 * mixer_current(channel, amplitude, phase);
    endfunction

    function automatic real current_n(int channel, logic [5:0] code, logic rounding,
                                      real amplitude, real phase);
        real sum;
        sum = i_n[channel] + (rounding ? rnd_unit[channel] : 0.0);
        for (int k = 0; k < BITS; k++)
            sum += code[k] ? dac_n1[channel][k] : dac_n0[channel][k];
        return sum + 0.5 * mixer_current(channel, amplitude, phase);
    endfunction

    // SETTLED PINS
    // A node draws its current at the reference voltage plus (v - v_ref)/r_o, so a pin settles at
    // v = v_ref + (vdd - v_ref - R I) R_o/(R + R_o): each deviation sees the load in parallel with r_o.
    function automatic real settled_resistance(real load, real output_resistance);
        return load * output_resistance / (load + output_resistance);
    endfunction

    function automatic real settled_pin(real load, real output_resistance, real reference, real current);
        return reference + (vdd - reference - load * current) * output_resistance / (load + output_resistance);
    endfunction

    // DC OUTPUTS
    function automatic real dc_output(int channel, logic [5:0] code, logic rounding,
                                      real amplitude, real phase);
        return settled_pin(r_p[channel], ro_p[channel], v_ref_p[channel], current_p(channel, code, amplitude, phase))
             - settled_pin(r_n[channel], ro_n[channel], v_ref_n[channel],
                           current_n(channel, code, rounding, amplitude, phase));
    endfunction

    function automatic real selfmix_output(int channel);
        return 0.5 * (g_re[channel] * leak_re - g_im[channel] * leak_im)
             * (settled_resistance(r_n[channel], ro_n[channel]) + settled_resistance(r_p[channel], ro_p[channel]));
    endfunction

    function automatic real pole_frequency(int channel);
        return 1.0 / (2.0 * PI * 0.5 * (settled_resistance(r_p[channel], ro_p[channel])
                                        + settled_resistance(r_n[channel], ro_n[channel])) * (c_pin + 2.0 * c_diff));
    endfunction

    // SWING TABLE
    // One row per channel and clamp voltage, from runs at zero IF with the pins clamped at their
    // reference voltages and the node with the larger current taken down by the clamp voltage. The
    // two columns after the voltage are that node's current and the other node's, each relative to
    // its unclamped pin. Only the linearity mode reads it.
    localparam int SWING_ROWS = 64;
    localparam int VOLTS = 0;
    localparam int RATIO = 1;
    localparam int RATIO_OTHER = 2;

    real swing_table [2][SWING_ROWS][3];
    int  swing_rows [2];
    real swing_rise [2];       // mean current rise of each node, A per V^2 of mixer input
    real swing_pin_p [2];      // settled pins of the last swing_output
    real swing_pin_n [2];

    task automatic read_swing(string path);
        int    file;
        int    line_number;
        int    fields;
        int    channel;
        int    row;
        bit    rise_seen [2];
        string line;
        string kind;
        string name;
        string extra;
        real   volts;
        real   ratio;
        real   ratio_other;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open swing file %s", path);
        for (int c = I; c <= Q; c++) begin
            swing_rows[c] = 0;
            rise_seen[c] = 1'b0;
        end

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            // comment and line end
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#" || line[k] == 8'd10 || line[k] == 8'd13) begin
                    line = line.substr(0, k - 1);
                    break;
                end

            fields = $sscanf(line, "%s %s %g %g %g %s", kind, name, volts, ratio, ratio_other, extra);
            if (fields <= 0) continue;
            if (kind != "swing" && kind != "rise")
                $fatal(1, "%s line %0d: unknown entry %s", path, line_number, kind);
            channel = -1;
            if (fields >= 2 && name == "i") channel = I;
            if (fields >= 2 && name == "q") channel = Q;
            if (channel < 0)
                $fatal(1, "%s line %0d names no channel i or q: %s", path, line_number, line);

            if (kind == "rise") begin
                if (fields != 3 || volts != volts)
                    $fatal(1, "%s line %0d is not a channel and a number: %s", path, line_number, line);
                if (rise_seen[channel])
                    $fatal(1, "%s line %0d: the rise of channel %s is set twice", path, line_number, name);
                rise_seen[channel] = 1'b1;
                swing_rise[channel] = volts;
                continue;
            end

            if (fields != 5 || volts != volts || ratio != ratio || ratio_other != ratio_other)
                $fatal(1, "%s line %0d is not a channel and three numbers: %s", path, line_number, line);
            row = swing_rows[channel];
            if (row == 0 && volts != 0.0)
                $fatal(1, "%s line %0d: the rows of channel %s must start at 0 V", path, line_number, name);
            if (row > 0 && !(volts > swing_table[channel][row - 1][VOLTS]))
                $fatal(1, "%s line %0d: clamp voltage %g of channel %s does not rise above the row before",
                       path, line_number, volts, name);
            if (row == SWING_ROWS)
                $fatal(1, "%s holds more than %0d rows for channel %s", path, SWING_ROWS, name);
            if (!(ratio > 0.0 && ratio_other > 0.0))
                $fatal(1, "%s line %0d: a current ratio is not positive", path, line_number);
            swing_table[channel][row][VOLTS] = volts;
            swing_table[channel][row][RATIO] = ratio;
            swing_table[channel][row][RATIO_OTHER] = ratio_other;
            swing_rows[channel] = row + 1;
        end
        $fclose(file);

        for (int c = I; c <= Q; c++) begin
            if (!rise_seen[c])
                $fatal(1, "%s leaves the rise of channel %s unset", path, channel_name(c));
            if (swing_rows[c] < 2)
                $fatal(1, "%s gives channel %s fewer than two rows", path, channel_name(c));
        end
    endtask

    // A pin below its reference is read at its drop, linear between rows. Above the reference the
    // first segment goes on, because no pin was clamped above its reference.
    function automatic real swing_lookup(int channel, int column, real volts);
        int  row;
        real weight;
        row = 0;
        while (row < swing_rows[channel] - 2 && swing_table[channel][row + 1][VOLTS] < volts) row++;
        weight = (volts - swing_table[channel][row][VOLTS])
               / (swing_table[channel][row + 1][VOLTS] - swing_table[channel][row][VOLTS]);
        return swing_table[channel][row][column]
             + weight * (swing_table[channel][row + 1][column] - swing_table[channel][row][column]);
    endfunction

    function automatic real swing_ratio(int channel, real deviation);
        return swing_lookup(channel, RATIO, -deviation);
    endfunction

    // A node also draws more while the other pin of its channel is down, because the transconductor
    // drains that the two share then swing further.
    function automatic real swing_cross(int channel, real other_deviation);
        if (other_deviation >= 0.0) return 1.0;
        return swing_lookup(channel, RATIO_OTHER, -other_deviation);
    endfunction

    // NODES WITH THE SWING
    // A node's current at the reference pins gains the rise of its mean, which grows with the square
    // of the mixer input, and is then scaled by the ratios at its own pin and at the other.
    function automatic real swing_current(int channel, bit n_side, logic [5:0] code, real deviation,
                                          real other_deviation, real amplitude, real phase);
        real rise;
        rise = swing_rise[channel] * amplitude ** 2 * (a_lna_re ** 2 + a_lna_im ** 2);
        if (n_side)
            return (current_n(channel, code, 1'b0, amplitude, phase) + rise) * swing_ratio(channel, deviation)
                 * swing_cross(channel, other_deviation);
        return (current_p(channel, code, amplitude, phase) + rise) * swing_ratio(channel, deviation)
             * swing_cross(channel, other_deviation);
    endfunction

    // How far settled_pin, taken around a trial voltage with that voltage's node current, moves the
    // pin. It is positive below the settled pin and negative above it.
    function automatic real swing_excess(int channel, bit n_side, logic [5:0] code, real deviation,
                                         real other_deviation, real amplitude, real phase);
        real trial;
        trial = (n_side ? v_ref_n[channel] : v_ref_p[channel]) + deviation;
        return settled_pin(n_side ? r_n[channel] : r_p[channel], n_side ? ro_n[channel] : ro_p[channel], trial,
                           swing_current(channel, n_side, code, deviation, other_deviation, amplitude, phase))
             - trial;
    endfunction

    // SETTLED PINS WITH THE SWING
    // One pin's deviation, with the other pin's held, by bisection between the table's lowest pin and
    // vdd. A pin below the table, or one that would need its node's current to reverse to rise above
    // vdd, stops the run.
    function automatic real swing_deviation(int channel, bit n_side, logic [5:0] code, real other_deviation,
                                            real amplitude, real phase);
        real low;
        real high;
        real middle;
        low = -swing_table[channel][swing_rows[channel] - 1][VOLTS];
        high = vdd - (n_side ? v_ref_n[channel] : v_ref_p[channel]);
        if (swing_excess(channel, n_side, code, low, other_deviation, amplitude, phase) < 0.0)
            $fatal(1, "the %s pin of channel %s settles below the swing table at %g V of RF",
                   n_side ? "n" : "p", channel_name(channel), amplitude);
        if (swing_excess(channel, n_side, code, high, other_deviation, amplitude, phase) > 0.0)
            $fatal(1, "the %s pin of channel %s settles above vdd at %g V of RF", n_side ? "n" : "p",
                   channel_name(channel), amplitude);
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (swing_excess(channel, n_side, code, middle, other_deviation, amplitude, phase) > 0.0) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // The two pins settle in turn until neither moves by 1 uV.
    function automatic real swing_output(int channel, logic [5:0] code, real amplitude, real phase);
        real deviation_p;
        real deviation_n;
        real previous;
        deviation_p = 0.0;
        deviation_n = 0.0;
        for (int pass = 0; pass < 20; pass++) begin
            previous = deviation_p;
            deviation_n = swing_deviation(channel, 1'b1, code, deviation_p, amplitude, phase);
            deviation_p = swing_deviation(channel, 1'b0, code, deviation_n, amplitude, phase);
            if (pass > 0 && $abs(deviation_p - previous) < 1e-6) begin
                swing_pin_p[channel] = v_ref_p[channel] + deviation_p;
                swing_pin_n[channel] = v_ref_n[channel] + deviation_n;
                return swing_pin_p[channel] - swing_pin_n[channel];
            end
        end
        $fatal(1, "the pins of channel %s do not settle at %g V of RF", channel_name(channel), amplitude);
    endfunction

    // PIN DYNAMICS
    // c_pin dv_p/dt + c_diff d(v_p - v_n)/dt = (vdd - v_p)/r_p - I_p - (v_p - v_ref_p)/ro_p, and the
    // same for n.
    // Backward Euler keeps the 14 ns common-mode pole stable at any step.
    function automatic void advance(int channel, logic [5:0] code, real dt);
        real current_pos;
        real current_neg;
        real diagonal;
        real mutual;
        real m_pp;
        real m_nn;
        real rhs_p;
        real rhs_n;
        real determinant;

        current_pos = current_p(channel, code, rf_amplitude, rf_phase);
        current_neg = current_n(channel, code, rnd, rf_amplitude, rf_phase);
        diagonal = (c_pin + c_diff) / dt;
        mutual = c_diff / dt;
        m_pp = diagonal + 1.0 / r_p[channel] + 1.0 / ro_p[channel];
        m_nn = diagonal + 1.0 / r_n[channel] + 1.0 / ro_n[channel];
        rhs_p = diagonal * v_p[channel] - mutual * v_n[channel] + vdd / r_p[channel] - current_pos
              + v_ref_p[channel] / ro_p[channel];
        rhs_n = diagonal * v_n[channel] - mutual * v_p[channel] + vdd / r_n[channel] - current_neg
              + v_ref_n[channel] / ro_n[channel];
        determinant = m_pp * m_nn - mutual * mutual;
        v_p[channel] = (m_nn * rhs_p + mutual * rhs_n) / determinant;
        v_n[channel] = (m_pp * rhs_n + mutual * rhs_p) / determinant;
    endfunction

    initial begin
        string path;

        define_nominal();
        if ($value$plusargs("params=%s", path)) read_parameters(path);
        apply_parameters();

        // start at the reset state, mid-scale with the rounding unit off
        for (int c = I; c <= Q; c++) begin
            v_p[c] = settled_pin(r_p[c], ro_p[c], v_ref_p[c], current_p(c, 6'b100000, rf_amplitude, rf_phase));
            v_n[c] = settled_pin(r_n[c], ro_n[c], v_ref_n[c], current_n(c, 6'b100000, 1'b0, rf_amplitude, rf_phase));
        end
        cmp_i = 1'b0;
        cmp_q = 1'b0;
        parameters_loaded = 1'b1;

        // Unknown codes before the logic's reset leave the pins where they are.
        forever begin
            #(STEP_NS);
            if (!($isunknown(code_i) || $isunknown(code_q) || $isunknown(rnd))) begin
                advance(I, code_i, STEP_NS * 1e-9);
                advance(Q, code_q, STEP_NS * 1e-9);
            end
        end
    end

    // COMPARATORS
    // StrongARM decision on the rising strobe, held by the SR latch
    always @(posedge strobe) begin
        cmp_i <= v_p[I] - v_n[I] > cmp_offset[I];
        cmp_q <= v_p[Q] - v_n[Q] > cmp_offset[Q];
    end

endmodule
