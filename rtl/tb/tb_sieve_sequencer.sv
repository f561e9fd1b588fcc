`timescale 1ns / 1ps

module tb_sieve_sequencer;

    localparam real PERIOD  = 868.0556;
    localparam real PI      = 3.141592653589793;
    localparam int  SAMPLES = 144;
    localparam int  ADDRESSES = 32;
    localparam int  MAX_CASES = 64;
    localparam int  MAX_TOKENS = 48;
    localparam int  FIXED_FIELDS = 20;
    localparam int  MAX_RESULTS = 20;
    localparam int  MAX_WINDOWS = 10;
    localparam int  MAX_SAMPLES = MAX_WINDOWS * 512 * SAMPLES;
    localparam logic signed [17:0] UNWRITTEN = 18'sh20000;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, sweep = 1'b0, d = 1'b0, d_q = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [2:0] harmonic = 3'd1;
    logic [9:0] periods = 10'd2;
    logic [4:0] address = 5'd0;
    logic chop, chop_q, busy, done, error, overload;
    logic signed [17:0] readout;

    // on through reset, so the code is seen held at 0 with the generator on
    logic loopback = 1'b1;
    logic tone_enable;
    logic [6:0] tone_code;

    sieve_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer checks = 0;

    task automatic check(input string name, input logic ok, input string detail);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end else begin
            $display("ok   %s: %s", name, detail);
        end
    endtask

    // window, modulator and wave of every readout address, from the readout map
    integer window_count = 0, window_samples = 0;
    integer slot_k [0:MAX_WINDOWS-1];
    logic   slot_used [0:MAX_WINDOWS-1][0:1];
    logic   slot_quadrature [0:MAX_WINDOWS-1][0:1];
    integer address_window [0:ADDRESSES-1];
    integer address_modulator [0:ADDRESSES-1];

    task automatic assign_slot(input integer w, input integer m, input logic quadrature, input integer a);
        slot_used[w][m] = 1'b1;
        slot_quadrature[w][m] = quadrature;
        address_window[a] = w;
        address_modulator[a] = m;
    endtask

    task automatic plan_windows(input integer mode_value, input integer sweep_value, input integer k_value,
                                input integer periods_value);
        integer per_k;
        per_k = (mode_value == 1) ? 1 : 2;
        for (int w = 0; w < MAX_WINDOWS; w++) begin
            slot_k[w] = 0;
            slot_used[w][0] = 1'b0;
            slot_used[w][1] = 1'b0;
        end
        for (int a = 0; a < ADDRESSES; a++)
            address_window[a] = -1;
        window_count = 0;
        window_samples = periods_value * SAMPLES;
        for (int k = 0; k <= 4; k++) begin
            if (sweep_value || k == k_value) begin
                for (int second = 0; second < per_k; second++) begin
                    slot_k[window_count] = k;
                    if (mode_value == 0) begin
                        assign_slot(window_count, 0, second[0], 2 * k + second);
                    end else begin
                        assign_slot(window_count, 0, second[0], second ? 17 + 2 * k : 2 * k);
                        assign_slot(window_count, 1, !second[0], second ? 16 + 2 * k : 2 * k + 1);
                    end
                    window_count++;
                end
            end
        end
    endtask

    // p(n) = s_k(n) h(n) of sample n of window w, +1 or -1
    function automatic integer polarity(input integer w, input integer m, input integer n);
        integer length, shift, wave;
        wave = 1;
        if (slot_k[w] != 0) begin
            length = SAMPLES / slot_k[w];
            shift = slot_quadrature[w][m] ? length / 4 : 0;
            wave = ((n - shift + length) % length < length / 2) ? 1 : -1;
        end
        return (n < window_samples / 2) ? wave : -wave;
    endfunction

    // Bits of the patterns. A run is one stretch of equal bits in alternating ones, and a lagging
    // pattern follows the polarity some samples late, as an integrator held at a rail does.
    localparam int ALTERNATE = 0, RUN = 1, LAGGING = 2;
    logic   patterned = 1'b0;
    integer sample_base = 0;
    integer pattern_kind [0:MAX_WINDOWS-1][0:1];
    integer pattern_start [0:MAX_WINDOWS-1][0:1];
    integer pattern_length [0:MAX_WINDOWS-1][0:1];
    logic   pattern_value [0:MAX_WINDOWS-1][0:1];
    integer intended [0:MAX_WINDOWS-1][0:1];

    function automatic logic pattern_bit(input integer m, input integer edge_number);
        integer i, w, n, first, length;
        logic   value;
        i = edge_number - sample_base;
        if (i < 0 || i >= window_count * window_samples)
            return edge_number[0];
        w = i / window_samples;
        n = i % window_samples;
        first = pattern_start[w][m];
        length = pattern_length[w][m];
        value = pattern_value[w][m];
        case (pattern_kind[w][m])
            RUN:
                if (n < first)
                    return value ^ 1'(first - n);
                else if (n < first + length)
                    return value;
                else
                    return value ^ 1'(n - first - length + 1);
            LAGGING:
                return polarity(w, m, (n >= length) ? n - length : 0) > 0;
            default:
                return n[0];
        endcase
    endfunction

    task automatic clear_patterns();
        for (int w = 0; w < MAX_WINDOWS; w++) begin
            for (int m = 0; m < 2; m++) begin
                pattern_kind[w][m] = ALTERNATE;
                pattern_start[w][m] = 0;
                pattern_length[w][m] = 0;
                pattern_value[w][m] = 1'b0;
                intended[w][m] = -1;
            end
        end
    endtask

    // Edge number which of window w (0 the first), or with which = -1 the first edge that has
    // more than RUN_LIMIT samples to the next edge or to the window's end. It is -1 if there is
    // no such edge.
    function automatic integer find_edge(input integer w, input integer m, input integer which);
        integer found, last, count;
        found = -1;
        last = -1;
        count = 0;
        for (int n = 1; n <= window_samples; n++) begin
            if (n == window_samples || polarity(w, m, n) != polarity(w, m, n - 1)) begin
                if (which < 0 && found < 0 && last >= 0 && n - last > dut.RUN_LIMIT)
                    found = last;
                if (n < window_samples) begin
                    if (which >= 0 && count == which && found < 0)
                        found = n;
                    count++;
                    last = n;
                end
            end
        end
        return found;
    endfunction

    // a run of length bits equal to value from sample first of window w
    task automatic place_at(input string name, input integer w, input integer m, input integer first,
                            input integer length, input logic value, input integer flag);
        if (!slot_used[w][m] || first < 0 || length < 1 || first + length > window_samples) begin
            check({name, " placed"}, 1'b0, $sformatf("window %0d, modulator %0d, from %0d, %0d long",
                                                     w, m, first, length));
        end else begin
            pattern_kind[w][m] = RUN;
            pattern_start[w][m] = first;
            pattern_length[w][m] = length;
            pattern_value[w][m] = value;
            intended[w][m] = flag;
        end
    endtask

    // a run of length bits that begins ahead samples before an edge of window w
    task automatic place_run(input string name, input integer w, input integer m, input integer which,
                             input integer ahead, input integer length, input integer flag);
        integer anchor;
        anchor = find_edge(w, m, which);
        if (anchor < 0 || ahead < 0)
            check({name, " placed"}, 1'b0, $sformatf("window %0d, modulator %0d, edge %0d at %0d, %0d ahead",
                                                     w, m, which, anchor, ahead));
        else
            place_at(name, w, m, anchor - ahead, length, 1'((anchor - ahead) % 2), flag);
    endtask

    task automatic lagging(input integer w, input integer m, input integer lag);
        pattern_kind[w][m] = LAGGING;
        pattern_length[w][m] = lag;
        intended[w][m] = 1;
    endtask

    task automatic alternating(input integer w, input integer m);
        pattern_kind[w][m] = ALTERNATE;
        intended[w][m] = 0;
    endtask

    // two ideal first-order modulators, each around its own chopper
    real level = 0.0, gain_i = 1.5, gain_q = 1.5, offset_i = 0.0, offset_q = 0.0;
    real state_i = 0.0, state_q = 0.0, sampled_i = 0.0, sampled_q = 0.0;
    real amplitude [1:4];
    real phase [1:4];
    integer clocks = 0;

    // the tone is locked to the sample count that reset starts, as on chip
    always @(negedge clk)
        if (rst_n) clocks <= clocks + 1;

    // operations in the same order as the Python model, so both round alike
    function automatic real tone(input integer n);
        real value;
        value = level;
        for (int k = 1; k <= 4; k++)
            value += amplitude[k] * $sin(2.0 * PI * k * n / 144.0 + phase[k]);
        return value;
    endfunction

    always @(posedge clk) begin
        d <= patterned ? pattern_bit(0, clocks) : (state_i >= 0.0);
        d_q <= patterned ? pattern_bit(1, clocks) : (state_q >= 0.0);
        sampled_i <= gain_i * (chop ? 1.0 : -1.0) * tone((clocks - 1) % SAMPLES);
        sampled_q <= gain_q * (chop_q ? 1.0 : -1.0) * tone((clocks - 1) % SAMPLES);
    end

    always @(negedge clk) begin
        #1;
        state_i = (state_i + (sampled_i - (d ? 1.0 : -1.0))) + offset_i;
        state_q = (state_q + (sampled_q - (d_q ? 1.0 : -1.0))) + offset_q;
    end

    // the bits that the sequencer takes, sample i of the measurement on edge sample_base + i
    logic   fed [0:1][0:MAX_SAMPLES-1];
    integer record_samples = 0;
    always @(negedge clk)
        if (clocks >= sample_base && clocks - sample_base < record_samples) begin
            fed[0][clocks - sample_base] = d;
            fed[1][clocks - sample_base] = d_q;
        end

    // the chop value launched for each of those samples, seen one edge ahead of its bit
    logic launched [0:1][0:MAX_SAMPLES-1];
    always @(posedge clk)
        if (clocks + 1 >= sample_base && clocks + 1 - sample_base < record_samples) begin
            launched[0][clocks + 1 - sample_base] = chop;
            launched[1][clocks + 1 - sample_base] = chop_q;
        end

    // tone code launched with each of those samples
    logic [6:0] tone_launched [0:MAX_SAMPLES-1];
    always @(posedge clk)
        if (clocks + 1 >= sample_base && clocks + 1 - sample_base < record_samples)
            tone_launched[clocks + 1 - sample_base] = tone_code;

    // {n < 0, |n|} of the tone's sample at phase p
    function automatic logic [6:0] tone_of(input integer p);
        integer n;
        if (p <= 36)
            n = p;
        else if (p <= 108)
            n = 72 - p;
        else
            n = p - 144;
        return {n < 0, 6'((n < 0) ? -n : n)};
    endfunction

    // The enable and the code on every edge. The phase is the bench's own count of edges since
    // reset, so a code that follows a restarted counter fails here.
    integer tone_edges = 0, tone_errors = 0;
    always @(negedge clk) begin
        #1;
        tone_edges++;
        if (tone_enable !== loopback
            || tone_code !== ((rst_n && loopback && clocks > 0) ? tone_of((clocks - 1) % SAMPLES) : 7'd0)) begin
            tone_errors++;
            if (tone_errors <= 10)
                $display("tone at clock %0d: loopback %b, enable %b, code %b, expected %b", clocks, loopback,
                         tone_enable, tone_code,
                         (rst_n && loopback && clocks > 0) ? tone_of((clocks - 1) % SAMPLES) : 7'd0);
        end
    end

    // the overload rule and the signature over the bits fed to modulator m in window w
    task automatic reference(input integer w, input integer m, output logic flag, output integer signature,
                             output integer chop_errors);
        integer first, run, after, bit_now, bit_before, polarity_now, polarity_before, flip;
        first = w * window_samples;
        flag = 1'b0;
        signature = 0;
        chop_errors = 0;
        run = 0;
        after = 0;
        bit_before = 0;
        polarity_before = 0;
        for (int n = 0; n < window_samples; n++) begin
            if (fed[m][first + n] === 1'bx || fed[m][first + n] === 1'bz)
                flag = 1'bx;
            bit_now = fed[m][first + n] ? 1 : -1;
            flip = (n < window_samples / 2) ? 1 : -1;
            polarity_now = polarity(w, m, n);
            if (launched[m][first + n] !== (polarity_now > 0))
                chop_errors++;

            if (n == 0 || bit_now != bit_before)
                run = 1;
            else
                run = run + 1;
            if (n > 0 && polarity_now != polarity_before)
                after = 1;
            else if (after > 0)
                after = after + 1;

            if (flag !== 1'bx && (run >= dut.RUN_LIMIT
                                  || (run >= dut.EDGE_RUN && after >= dut.EDGE_CARRY && run > after)))
                flag = 1'b1;
            signature += flip * bit_now;
            bit_before = bit_now;
            polarity_before = polarity_now;
        end
    endtask

    integer done_rises = 0, busy_rises = 0, busy_falls = 0;
    always @(posedge done) done_rises++;
    always @(posedge busy) busy_rises++;
    always @(negedge busy) busy_falls++;

    // table of cases from the model
    string  case_name [0:MAX_CASES-1];
    integer case_mode [0:MAX_CASES-1];
    integer case_sweep [0:MAX_CASES-1];
    integer case_harmonic [0:MAX_CASES-1];
    integer case_periods [0:MAX_CASES-1];
    integer case_start_at [0:MAX_CASES-1];
    integer case_busy_start [0:MAX_CASES-1];
    real    case_gain_i [0:MAX_CASES-1];
    real    case_offset_i [0:MAX_CASES-1];
    real    case_gain_q [0:MAX_CASES-1];
    real    case_offset_q [0:MAX_CASES-1];
    real    case_level [0:MAX_CASES-1];
    real    case_amplitude [0:MAX_CASES-1][1:4];
    real    case_phase [0:MAX_CASES-1][1:4];
    integer case_results [0:MAX_CASES-1];
    integer case_expected [0:MAX_CASES-1][0:MAX_RESULTS-1];
    integer cases = 0;

    string  tokens [0:MAX_TOKENS-1];
    integer token_count;

    task automatic split(input string line);
        int first;
        token_count = 0;
        first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            // space, tab, line feed, carriage return
            if (i == line.len() || line[i] == 8'd32 || line[i] == 8'd9
                || line[i] == 8'd10 || line[i] == 8'd13) begin
                if (first >= 0) begin
                    if (token_count < MAX_TOKENS)
                        tokens[token_count] = line.substr(first, i - 1);
                    token_count++;
                    first = -1;
                end
            end else if (first < 0) begin
                first = i;
            end
        end
    endtask

    function automatic bit is_integer(input string word);
        int first;
        first = (word.len() > 1 && word[0] == "-") ? 1 : 0;
        if (word.len() == 0 || word.len() - first > 7)
            return 0;
        for (int i = first; i < word.len(); i++)
            if (word[i] < "0" || word[i] > "9")
                return 0;
        return 1;
    endfunction

    function automatic bit is_bits(input string word);
        if (word.len() != 16)
            return 0;
        for (int i = 0; i < 16; i++)
            if (!((word[i] >= "0" && word[i] <= "9") || (word[i] >= "a" && word[i] <= "f")))
                return 0;
        return 1;
    endfunction

    function automatic bit is_name(input string word);
        if (word.len() == 0)
            return 0;
        for (int i = 0; i < word.len(); i++)
            if (!((word[i] >= "0" && word[i] <= "9") || (word[i] >= "a" && word[i] <= "z")
                  || (word[i] >= "A" && word[i] <= "Z") || word[i] == "_"))
                return 0;
        return 1;
    endfunction

    function automatic integer to_integer(input string word);
        integer value;
        void'($sscanf(word, "%d", value));
        return value;
    endfunction

    function automatic real to_real(input string word);
        logic [63:0] value;
        void'($sscanf(word, "%h", value));
        return $bitstoreal(value);
    endfunction

    // readout address of result j, in the order the model writes them
    function automatic integer result_address(input integer mode_value, input integer sweep_value,
                                              input integer k_value, input integer j);
        integer per_k, k;
        per_k = (mode_value == 2) ? 4 : 2;
        k = sweep_value ? j / per_k : k_value;
        return (j % per_k < 2) ? 2 * k + j % per_k : 16 + 2 * k + j % per_k - 2;
    endfunction

    // a row that is not read exactly counts as a failure and is not run
    task automatic read_row(input integer line_number);
        string  problem;
        integer results;

        problem = "";
        results = 0;
        if (token_count < FIXED_FIELDS)
            problem = $sformatf("%0d fields", token_count);
        else if (!is_name(tokens[0]))
            problem = $sformatf("name %s", tokens[0]);
        else begin
            for (int i = 1; i < 7; i++)
                if (problem == "" && !is_integer(tokens[i]))
                    problem = $sformatf("field %0d is %s", i + 1, tokens[i]);
            for (int i = 7; i < FIXED_FIELDS; i++)
                if (problem == "" && !is_bits(tokens[i]))
                    problem = $sformatf("field %0d is %s", i + 1, tokens[i]);
        end

        if (problem == "") begin
            if (tokens[1] != "0" && tokens[1] != "1" && tokens[1] != "2")
                problem = $sformatf("mode is %s", tokens[1]);
            else if (tokens[2] != "0" && tokens[2] != "1")
                problem = $sformatf("sweep is %s", tokens[2]);
            else begin
                results = ((tokens[2] == "1") ? 5 : 1) * ((tokens[1] == "2") ? 4 : 2);
                if (token_count != FIXED_FIELDS + results)
                    problem = $sformatf("%0d fields for %0d signatures", token_count, results);
                for (int i = FIXED_FIELDS; i < token_count && i < MAX_TOKENS; i++)
                    if (problem == "" && !is_integer(tokens[i]))
                        problem = $sformatf("field %0d is %s", i + 1, tokens[i]);
            end
        end

        if (problem == "" && cases == MAX_CASES)
            problem = $sformatf("more than %0d cases", MAX_CASES);

        if (problem == "") begin
            case_name[cases]       = tokens[0];
            case_mode[cases]       = to_integer(tokens[1]);
            case_sweep[cases]      = to_integer(tokens[2]);
            case_harmonic[cases]   = to_integer(tokens[3]);
            case_periods[cases]    = to_integer(tokens[4]);
            case_start_at[cases]   = to_integer(tokens[5]);
            case_busy_start[cases] = to_integer(tokens[6]);
            case_gain_i[cases]     = to_real(tokens[7]);
            case_offset_i[cases]   = to_real(tokens[8]);
            case_gain_q[cases]     = to_real(tokens[9]);
            case_offset_q[cases]   = to_real(tokens[10]);
            case_level[cases]      = to_real(tokens[11]);
            for (int k = 1; k <= 4; k++) begin
                case_amplitude[cases][k] = to_real(tokens[10 + 2 * k]);
                case_phase[cases][k]     = to_real(tokens[11 + 2 * k]);
            end
            case_results[cases] = results;
            for (int i = 0; i < MAX_RESULTS; i++)
                case_expected[cases][i] = (i < results) ? to_integer(tokens[FIXED_FIELDS + i]) : 0;

            if (case_harmonic[cases] < 0 || case_harmonic[cases] > (case_sweep[cases] ? 7 : 4)
                || case_periods[cases] < 2 || case_periods[cases] > 512 || case_periods[cases] % 2
                || case_start_at[cases] < 0 || case_start_at[cases] >= SAMPLES || case_busy_start[cases] < 0
                || !(case_gain_i[cases] > 0.0) || !(case_gain_q[cases] > 0.0))
                problem = "settings out of range";
            for (int i = 0; i < results; i++)
                if (problem == "" && (case_expected[cases][i] < -73728 || case_expected[cases][i] > 73728))
                    problem = $sformatf("signature %0d out of range", i + 1);
        end

        if (problem == "")
            cases++;
        else
            check($sformatf("table line %0d", line_number), 1'b0, problem);
    endtask

    task automatic read_table();
        string  path, line;
        integer file, line_number, ended, rows;

        ended = 0;
        rows = 0;
        line_number = 0;
        if (!$value$plusargs("table=%s", path)) begin
            check("table", 1'b0, "no +table=PATH");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            check("table", 1'b0, {"cannot open ", path});
            return;
        end

        while ($fgets(line, file) != 0) begin
            line_number++;
            split(line);
            if (token_count == 0 || tokens[0][0] == "#")
                continue;
            if (ended) begin
                check($sformatf("table line %0d", line_number), 1'b0, "row after the end line");
            end else if (tokens[0] == "end") begin
                ended = 1;
                if (token_count != 2 || !is_integer(tokens[1]) || to_integer(tokens[1]) != rows)
                    check($sformatf("table line %0d", line_number), 1'b0,
                          $sformatf("end line does not count the %0d rows", rows));
            end else begin
                rows++;
                read_row(line_number);
            end
        end
        $fclose(file);

        if (!ended)
            check("table", 1'b0, {"no end line in ", path});
        if (cases == 0)
            check("table", 1'b0, {"no case read from ", path});
    endtask

    // every address in turn, one clock each because the readout is registered
    logic signed [17:0] readouts [0:ADDRESSES-1];
    logic               overloads [0:ADDRESSES-1];

    task automatic read_all();
        for (int a = 0; a < ADDRESSES; a++) begin
            address = a[4:0];
            @(negedge clk) #2;
            readouts[a] = readout;
            overloads[a] = overload;
        end
        address = 5'd0;
    endtask

    function automatic string word_name(input integer a);
        if (a < 16)
            return $sformatf("I%0d%0d", a % 2 + 1, a / 2);
        return $sformatf("I%0d%0d swapped", a % 2 + 1, (a - 16) / 2);
    endfunction

    // Each written word's flag against the rule over the bits fed, and the pattern against the
    // flag it was placed for. The signature over the same bits shows that they are the bits the
    // sequencer took, and the chop values that the rule's polarity is the one it launched.
    task automatic check_words(input string name, input logic from_table);
        integer w, m, signature, chop_errors, flagged, unwritten;
        logic   flag;
        flagged = 0;
        unwritten = 0;
        for (int a = 0; a < ADDRESSES; a++) begin
            w = address_window[a];
            if (w >= 0) begin
                m = address_modulator[a];
                reference(w, m, flag, signature, chop_errors);
                check({name, " ", word_name(a), from_table ? " bits" : ""}, readouts[a] == signature,
                      $sformatf("%0d, %0d over the bits fed", readouts[a], signature));
                check({name, " ", word_name(a), " chop"}, chop_errors == 0,
                      $sformatf("%0d of %0d samples launched another polarity than s_k(n) h(n)", chop_errors,
                                window_samples));
                check({name, " ", word_name(a), " flag"}, overloads[a] === flag,
                      $sformatf("%b, reference %b", overloads[a], flag));
                if (intended[w][m] >= 0)
                    check({name, " ", word_name(a), " pattern"}, flag === intended[w][m][0],
                          $sformatf("reference flag %b, placed for %0d", flag, intended[w][m]));
            end else begin
                if (overloads[a] !== 1'b0)
                    flagged++;
                if (!from_table && readouts[a] !== UNWRITTEN)
                    unwritten++;
            end
        end
        check({name, " unwritten flags"}, flagged == 0,
              $sformatf("%0d words that no window wrote read a flag other than 0", flagged));
        if (!from_table)
            check({name, " unwritten words"}, unwritten == 0,
                  $sformatf("%0d words that no window wrote read other than -131072", unwritten));
    endtask

    // Every window's codes from its first sample, whole periods of sin(2.5 n degrees), or all 0
    // with loopback off.
    task automatic check_tone(input string name, input integer mode_value);
        integer wrong;
        for (int w = 0; w < window_count; w++) begin
            wrong = 0;
            for (int n = 0; n < window_samples; n++)
                if (tone_launched[w * window_samples + n] !== (loopback ? tone_of(n % SAMPLES) : 7'd0))
                    wrong++;
            check($sformatf("%s window %0d tone", name, w), wrong == 0,
                  $sformatf("mode %0d, loopback %b, %0d of %0d samples launched another code", mode_value,
                            loopback, wrong, window_samples));
        end
    endtask

    task automatic run_case(input integer c);
        logic signed [17:0] cleared [0:ADDRESSES-1];
        logic   cleared_flag [0:ADDRESSES-1];
        integer expected [0:ADDRESSES-1];
        logic   written [0:ADDRESSES-1];
        integer start_edge, launch_edge, done_edge, zeroed, windows, stale, unwritten, chop_q_low, a, misplaced;
        string  name;

        name = case_name[c];
        check({name, " idle"}, !busy && chop === 1'b1 && chop_q === 1'b1,
              $sformatf("busy %b chop %b chop_q %b", busy, chop, chop_q));

        level = case_level[c];
        gain_i = case_gain_i[c];
        gain_q = case_gain_q[c];
        offset_i = case_offset_i[c];
        offset_q = case_offset_q[c];
        for (int h = 1; h <= 4; h++) begin
            amplitude[h] = case_amplitude[c][h];
            phase[h] = case_phase[c][h];
        end
        mode = case_mode[c][1:0];
        sweep = case_sweep[c][0];
        harmonic = case_harmonic[c][2:0];
        periods = case_periods[c][9:0];
        windows = (case_sweep[c] ? 5 : 1) * ((case_mode[c] == 1) ? 1 : 2);

        for (a = 0; a < ADDRESSES; a++) begin
            expected[a] = UNWRITTEN;
            written[a] = 1'b0;
        end
        for (int j = 0; j < case_results[c]; j++) begin
            a = result_address(case_mode[c], case_sweep[c], case_harmonic[c], j);
            expected[a] = case_expected[c][j];
            written[a] = 1'b1;
        end

        patterned = 1'b0;
        loopback = c[0];
        clear_patterns();
        plan_windows(case_mode[c], case_sweep[c], case_harmonic[c], case_periods[c]);
        misplaced = 0;
        for (a = 0; a < ADDRESSES; a++)
            if (written[a] != (address_window[a] >= 0))
                misplaced++;
        check({name, " readout map"}, misplaced == 0 && window_count == windows,
              $sformatf("%0d addresses differ from the model's, %0d windows", misplaced, window_count));

        // start is seen on the edge whose count is start_at, and the window waits for count 0
        while (clocks % SAMPLES != case_start_at[c]) @(negedge clk) #2;
        start_edge = clocks;
        launch_edge = start_edge + (SAMPLES - start_edge % SAMPLES) % SAMPLES;
        done_edge = launch_edge + windows * case_periods[c] * SAMPLES + 1;
        sample_base = launch_edge + 2;
        record_samples = window_count * window_samples;
        address = 5'd0;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        cleared[0] = readout;
        cleared_flag[0] = overload;
        done_rises = 0;
        busy_falls = 0;
        check({name, " started"}, busy && !done && !error, $sformatf("busy %b done %b error %b", busy, done, error));

        // The first 32 clocks read every address, which no window can have written so soon.
        zeroed = 0;
        chop_q_low = 0;
        while (!(zeroed && done) && clocks < done_edge + 8) begin
            if (clocks - start_edge < ADDRESSES)
                address = 5'(clocks - start_edge);
            if (!zeroed && clocks == launch_edge + 1) begin
                state_i = 0.0;
                state_q = 0.0;
                zeroed = 1;
            end
            if (case_busy_start[c] > 0 && clocks == start_edge + case_busy_start[c]) begin
                mode = 2'((case_mode[c] + 1) % 3);
                sweep = !case_sweep[c][0];
                harmonic = 3'd4;
                periods = 10'd4;
                start = 1'b1;
            end else begin
                start = 1'b0;
            end
            @(negedge clk) #2;
            if (clocks - 1 - start_edge < ADDRESSES) begin
                cleared[clocks - 1 - start_edge] = readout;
                cleared_flag[clocks - 1 - start_edge] = overload;
            end
            if (case_mode[c] == 0 && chop_q !== 1'b1)
                chop_q_low++;
        end
        start = 1'b0;
        address = 5'd0;

        stale = 0;
        for (a = 0; a < ADDRESSES; a++)
            if (cleared[a] !== UNWRITTEN)
                stale++;
        check({name, " cleared by start"}, stale == 0,
              $sformatf("%0d of 32 addresses read other than -131072 after the start", stale));
        stale = 0;
        for (a = 0; a < ADDRESSES; a++)
            if (cleared_flag[a] !== 1'b0)
                stale++;
        check({name, " flags cleared by start"}, stale == 0,
              $sformatf("%0d of 32 addresses read a flag other than 0 after the start", stale));

        // done on the clock that counts the last bit
        check({name, " done"}, done === 1'b1 && clocks == done_edge + 1,
              $sformatf("done %b on clock %0d after start, expected on %0d", done, clocks - 1 - start_edge,
                        done_edge - start_edge));
        if (case_mode[c] == 0)
            check({name, " chop_q held high"}, chop_q_low == 0,
                  $sformatf("chop_q low on %0d clocks", chop_q_low));

        // done once, busy throughout
        @(negedge clk) #2;
        check({name, " done once, busy throughout"}, done_rises == 1 && busy_falls == 1 && !error,
              $sformatf("done rose %0d times, busy fell %0d times, error %b", done_rises, busy_falls, error));

        // Signatures must equal the model's exactly (tolerance 0 counts), because these modulators
        // take the same doubles and repeat the model's operations in the same order.
        read_all();
        unwritten = 0;
        for (a = 0; a < ADDRESSES; a++) begin
            if (written[a])
                check({name, " ", word_name(a)}, readouts[a] == expected[a],
                      $sformatf("%0d, model %0d", readouts[a], expected[a]));
            else if (readouts[a] !== UNWRITTEN)
                unwritten++;
        end
        check({name, " unwritten words"}, unwritten == 0,
              $sformatf("%0d words that no window wrote read other than -131072", unwritten));
        check_words(name, 1'b1);
        check_tone(name, case_mode[c]);
    endtask

    // a measurement on patterns or on the modulators, started on count 0
    integer flag_runs = 0;

    task automatic run_flag_case(input string name, input integer mode_value, input integer sweep_value,
                                 input integer k_value, input integer periods_value);
        logic signed [17:0] cleared [0:ADDRESSES-1];
        logic   cleared_flag [0:ADDRESSES-1];
        integer start_edge, done_edge, stale;

        check({name, " idle"}, !busy && chop === 1'b1 && chop_q === 1'b1,
              $sformatf("busy %b chop %b chop_q %b", busy, chop, chop_q));
        flag_runs++;
        loopback = flag_runs[0];
        mode = mode_value[1:0];
        sweep = sweep_value[0];
        harmonic = k_value[2:0];
        periods = periods_value[9:0];

        while (clocks % SAMPLES != 0) @(negedge clk) #2;
        start_edge = clocks;
        sample_base = start_edge + 2;
        record_samples = window_count * window_samples;
        done_edge = start_edge + record_samples + 1;
        address = 5'd0;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        state_i = 0.0;
        state_q = 0.0;
        cleared[0] = readout;
        cleared_flag[0] = overload;
        done_rises = 0;
        busy_falls = 0;

        while (!done && clocks < done_edge + 8) begin
            if (clocks - start_edge < ADDRESSES)
                address = 5'(clocks - start_edge);
            @(negedge clk) #2;
            if (clocks - 1 - start_edge < ADDRESSES) begin
                cleared[clocks - 1 - start_edge] = readout;
                cleared_flag[clocks - 1 - start_edge] = overload;
            end
        end
        address = 5'd0;

        stale = 0;
        for (int a = 0; a < ADDRESSES; a++)
            if (cleared[a] !== UNWRITTEN || cleared_flag[a] !== 1'b0)
                stale++;
        check({name, " cleared by start"}, stale == 0,
              $sformatf("%0d of 32 addresses read a word or flag after the start", stale));
        check({name, " done"}, done === 1'b1 && clocks == done_edge + 1 && done_rises == 1 && busy_falls == 1,
              $sformatf("done %b on clock %0d after start, expected on %0d", done, clocks - 1 - start_edge,
                        done_edge - start_edge));

        read_all();
        check_words(name, 1'b0);
        check_tone(name, mode_value);
        patterned = 1'b0;
    endtask

    // The bench's modulators on a 30 degree fundamental. Whether the rule flags their bits is
    // the model's question, so the reference alone gives the expected flags.
    task automatic modulator_case(input string name, input integer mode_value, input integer sweep_value,
                                  input integer k_value, input real amplitude_value, input real gain_i_value,
                                  input real gain_q_value);
        level = 0.0;
        offset_i = 0.0;
        offset_q = 0.0;
        gain_i = gain_i_value;
        gain_q = gain_q_value;
        for (int h = 1; h <= 4; h++) begin
            amplitude[h] = 0.0;
            phase[h] = 0.0;
        end
        amplitude[1] = amplitude_value;
        phase[1] = PI / 6.0;
        clear_patterns();
        plan_windows(mode_value, sweep_value, k_value, 2);
        patterned = 1'b0;
        run_flag_case(name, mode_value, sweep_value, k_value, 2);
    endtask

    // Lagging bits where bit 2 w + m of saturated is set, alternating bits elsewhere. The lag
    // is one more than EDGE_CARRY.
    task automatic mixed_case(input string name, input integer mode_value, input integer sweep_value,
                              input integer k_value, input logic [2*MAX_WINDOWS-1:0] saturated);
        clear_patterns();
        plan_windows(mode_value, sweep_value, k_value, 2);
        for (int w = 0; w < window_count; w++)
            for (int m = 0; m < 2; m++)
                if (slot_used[w][m]) begin
                    if (saturated[2 * w + m])
                        lagging(w, m, dut.EDGE_CARRY + 1);
                    else
                        alternating(w, m);
                end
        patterned = 1'b1;
        run_flag_case(name, mode_value, sweep_value, k_value, 2);
    endtask

    // One run a word, one below or at the threshold of a clause, placed in a cross-check sweep.
    // Clauses 0 and 1 are RUN_LIMIT and EDGE_RUN, clauses 2 and 3 EDGE_CARRY and run > after;
    // the first of each pair takes the in-phase waves, where an edge is followed by more than
    // RUN_LIMIT samples without one.
    task automatic place_clause(input string name, input integer w, input integer m, input integer clause,
                                input integer at);
        integer length;
        case (clause)
            0: place_run({name, " RUN_LIMIT"}, w, m, -1, 0, dut.RUN_LIMIT - 1 + at, at);
            1: begin
                length = dut.EDGE_RUN - 1 + at;
                place_run({name, " EDGE_RUN"}, w, m, 0, length - dut.EDGE_CARRY, length, at);
            end
            2: begin
                length = dut.EDGE_RUN + 1;
                place_run({name, " EDGE_CARRY"}, w, m, 0, length - (dut.EDGE_CARRY - 1 + at), length, at);
            end
            default: place_run({name, " run > after"}, w, m, 0, at, dut.EDGE_RUN + 6, at);
        endcase
    endtask

    // Runs of ones that end on the last sample of window 0 and go on from sample 0 of window 1.
    // The run of window 1 must count from 1, and one that reaches RUN_LIMIT on the last sample
    // flags the word stored on that sample.
    task automatic boundary_case(input string name, input integer mode_value, input integer sweep_value,
                                 input integer k_value, input logic [1:0] at_end);
        clear_patterns();
        plan_windows(mode_value, sweep_value, k_value, 2);
        for (int m = 0; m < 2; m++)
            if (slot_used[0][m]) begin
                place_at({name, " end"}, 0, m, window_samples - dut.RUN_LIMIT + 1 - at_end[m],
                         dut.RUN_LIMIT - 1 + at_end[m], 1'b1, at_end[m]);
                place_at({name, " start"}, 1, m, 0, dut.RUN_LIMIT - 1, 1'b1, 0);
            end
        patterned = 1'b1;
        run_flag_case(name, mode_value, sweep_value, k_value, 2);
    endtask

    task automatic threshold_case(input string name, input integer clauses, input integer at_first);
        clear_patterns();
        plan_windows(2, 1, 0, 2);
        for (int k = 0; k <= 4; k++) begin
            place_clause($sformatf("%s k = %0d", name, k), 2 * k, 0, clauses, at_first);
            place_clause($sformatf("%s k = %0d", name, k), 2 * k, 1, clauses + 1, at_first);
            place_clause($sformatf("%s k = %0d", name, k), 2 * k + 1, 1, clauses, 1 - at_first);
            place_clause($sformatf("%s k = %0d", name, k), 2 * k + 1, 0, clauses + 1, 1 - at_first);
        end
        patterned = 1'b1;
        run_flag_case(name, 2, 1, 0, 2);
    endtask

    // Loopback switched between edges at phases across the period. The enable must follow at
    // once, and the code must come back at the phase of the free-running count.
    task automatic tone_switching();
        integer late;
        late = 0;
        for (int i = 0; i < 40; i++) begin
            repeat ((i * 37) % 11 + 1) @(negedge clk);
            #(PERIOD / 4) loopback = !loopback;
            #1 if (tone_enable !== loopback)
                late++;
        end
        check("tone enable follows loopback between edges", late == 0,
              $sformatf("enable differed from loopback after %0d of 40 switches", late));
    endtask

    task automatic refuse(input logic [1:0] mode_value, input logic sweep_value, input logic [2:0] k,
                          input logic [9:0] m);
        logic signed [17:0] earlier [0:ADDRESSES-1];
        logic   earlier_flags [0:ADDRESSES-1];
        integer same, flagged;
        string  name;

        name = $sformatf("refused mode %0d, sweep %0d, k = %0d, M = %0d", mode_value, sweep_value, k, m);
        read_all();
        flagged = 0;
        for (int a = 0; a < ADDRESSES; a++) begin
            earlier[a] = readouts[a];
            earlier_flags[a] = overloads[a];
            flagged += overloads[a];
        end
        mode = mode_value;
        sweep = sweep_value;
        harmonic = k;
        periods = m;
        busy_rises = 0;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        check({name, ", flagged"}, error && !busy && !done, $sformatf("error %b busy %b done %b", error, busy, done));

        repeat (2 * SAMPLES) @(negedge clk);
        #2 check({name, ", choppers idle"}, chop === 1'b1 && chop_q === 1'b1,
                 $sformatf("chop %b chop_q %b", chop, chop_q));
        read_all();
        same = 1;
        for (int a = 0; a < ADDRESSES; a++)
            if (readouts[a] !== earlier[a] || overloads[a] !== earlier_flags[a])
                same = 0;
        check({name, ", nothing counted"}, same[0] && flagged > 0 && busy_rises == 0 && error,
              $sformatf("busy rose %0d times, %0s, %0d flags set before", busy_rises,
                        same ? "words kept" : "words changed", flagged));
    endtask

    initial begin
        for (int k = 1; k <= 4; k++) begin
            amplitude[k] = 0.0;
            phase[k] = 0.0;
        end
        read_table();

        #(3 * PERIOD) rst_n = 1'b1;
        @(negedge clk) #2;

        for (int c = 0; c < cases; c++)
            run_case(c);

        // +table_only runs the table's cases alone, for the tests of the table reader
        if (!$test$plusargs("table_only")) begin
            // modulators past the range and inside it; a gain of 0.75 keeps 0.9 Vref inside
            modulator_case("past_range_time_shared_k1", 0, 0, 1, 0.9, 1.5, 1.5);
            modulator_case("in_range_time_shared_k1", 0, 0, 1, 0.5, 1.5, 1.5);
            modulator_case("past_range_q_parallel_k4", 1, 0, 4, 0.9, 0.75, 1.5);
            modulator_case("past_range_i_parallel_k4", 1, 0, 4, 0.9, 1.5, 0.75);
            modulator_case("past_range_i_cross_k1", 2, 0, 1, 0.9, 1.5, 0.75);
            modulator_case("past_range_q_cross_k3", 2, 0, 3, 0.9, 0.75, 1.5);
            modulator_case("past_range_sweep", 0, 1, 0, 0.9, 1.5, 1.5);
            modulator_case("in_range_sweep", 0, 1, 0, 0.55, 1.5, 1.5);

            // lagging and alternating bits, in both orders over measurements, windows and modulators
            mixed_case("lagging_first_time_shared_k1", 0, 0, 1, 20'b0001);
            mixed_case("lagging_second_time_shared_k1", 0, 0, 1, 20'b0100);
            mixed_case("lagging_second_time_shared_k4", 0, 0, 4, 20'b0100);
            mixed_case("lagging_first_time_shared_k4", 0, 0, 4, 20'b0001);
            mixed_case("lagging_i_parallel_k1", 1, 0, 1, 20'b01);
            mixed_case("lagging_q_parallel_k1", 1, 0, 1, 20'b10);
            mixed_case("lagging_q_parallel_k4", 1, 0, 4, 20'b10);
            mixed_case("lagging_i_parallel_k4", 1, 0, 4, 20'b01);
            mixed_case("lagging_outer_cross_k1", 2, 0, 1, 20'b1001);
            mixed_case("lagging_inner_cross_k1", 2, 0, 1, 20'b0110);
            mixed_case("lagging_inner_cross_k4", 2, 0, 4, 20'b0110);
            mixed_case("lagging_outer_cross_k4", 2, 0, 4, 20'b1001);
            mixed_case("lagging_even_time_shared_sweep", 0, 1, 0, 20'b00010001000100010001);
            mixed_case("lagging_odd_time_shared_sweep", 0, 1, 0, 20'b01000100010001000100);
            mixed_case("lagging_parallel_sweep", 1, 1, 0, 20'b00000000001001100110);
            mixed_case("lagging_parallel_sweep_swapped", 1, 1, 0, 20'b00000000000110011001);
            mixed_case("lagging_cross_sweep", 2, 1, 0, 20'b10010110100101101001);
            mixed_case("lagging_cross_sweep_swapped", 2, 1, 0, 20'b01101001011010010110);

            // runs across the boundary of two windows
            boundary_case("run_limit_at_window_end", 0, 0, 1, 2'b01);
            boundary_case("runs_across_windows", 1, 1, 0, 2'b10);

            // runs one below and at each threshold, every k, both orders
            threshold_case("run_limit_edge_run_below_first", 0, 0);
            threshold_case("run_limit_edge_run_at_first", 0, 1);
            threshold_case("edge_carry_run_after_below_first", 2, 0);
            threshold_case("edge_carry_run_after_at_first", 2, 1);

            // bad settings
            refuse(2'd0, 1'b0, 3'd5, 10'd2);
            refuse(2'd0, 1'b0, 3'd7, 10'd4);
            refuse(2'd0, 1'b0, 3'd1, 10'd3);
            refuse(2'd0, 1'b0, 3'd1, 10'd0);
            refuse(2'd0, 1'b0, 3'd2, 10'd514);
            refuse(2'd0, 1'b0, 3'd0, 10'd1023);
            refuse(2'd0, 1'b1, 3'd0, 10'd5);
            refuse(2'd0, 1'b1, 3'd3, 10'd0);
            refuse(2'd1, 1'b0, 3'd5, 10'd2);
            refuse(2'd1, 1'b1, 3'd0, 10'd7);
            refuse(2'd2, 1'b0, 3'd6, 10'd4);
            refuse(2'd2, 1'b0, 3'd1, 10'd514);

            // mode 3, with settings that are good otherwise
            refuse(2'd3, 1'b0, 3'd1, 10'd2);
            refuse(2'd3, 1'b1, 3'd0, 10'd4);
            refuse(2'd3, 1'b0, 3'd0, 10'd512);

            // a good start clears the error
            mode = 2'd1;
            sweep = 1'b0;
            harmonic = 3'd1;
            periods = 10'd2;
            start = 1'b1;
            @(negedge clk) #2 start = 1'b0;
            check("good start after a refused one", busy && !error, $sformatf("busy %b error %b", busy, error));

            tone_switching();
        end

        check("tone on every edge", tone_errors == 0 && tone_edges > 0,
              $sformatf("%0d of %0d edges with enable or code other than expected", tone_errors, tone_edges));

        $display("sequencer bench: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
