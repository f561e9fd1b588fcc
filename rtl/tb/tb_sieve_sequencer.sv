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
    localparam logic signed [17:0] UNWRITTEN = 18'sh20000;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, sweep = 1'b0, d = 1'b0, d_q = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [2:0] harmonic = 3'd1;
    logic [9:0] periods = 10'd2;
    logic [4:0] address = 5'd0;
    logic chop, chop_q, busy, done, error;
    logic signed [17:0] readout;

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
        d <= (state_i >= 0.0);
        d_q <= (state_q >= 0.0);
        sampled_i <= gain_i * (chop ? 1.0 : -1.0) * tone((clocks - 1) % SAMPLES);
        sampled_q <= gain_q * (chop_q ? 1.0 : -1.0) * tone((clocks - 1) % SAMPLES);
    end

    always @(negedge clk) begin
        #1;
        state_i = (state_i + (sampled_i - (d ? 1.0 : -1.0))) + offset_i;
        state_q = (state_q + (sampled_q - (d_q ? 1.0 : -1.0))) + offset_q;
    end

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

    task automatic read_all();
        for (int a = 0; a < ADDRESSES; a++) begin
            address = a[4:0];
            @(negedge clk) #2 readouts[a] = readout;
        end
        address = 5'd0;
    endtask

    function automatic string word_name(input integer a);
        if (a < 16)
            return $sformatf("I%0d%0d", a % 2 + 1, a / 2);
        return $sformatf("I%0d%0d swapped", a % 2 + 1, (a - 16) / 2);
    endfunction

    task automatic run_case(input integer c);
        logic signed [17:0] cleared [0:ADDRESSES-1];
        integer expected [0:ADDRESSES-1];
        logic   written [0:ADDRESSES-1];
        integer start_edge, launch_edge, done_edge, zeroed, windows, stale, unwritten, chop_q_low, a;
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

        // start is seen on the edge whose count is start_at, and the window waits for count 0
        while (clocks % SAMPLES != case_start_at[c]) @(negedge clk) #2;
        start_edge = clocks;
        launch_edge = start_edge + (SAMPLES - start_edge % SAMPLES) % SAMPLES;
        done_edge = launch_edge + windows * case_periods[c] * SAMPLES + 1;
        address = 5'd0;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        cleared[0] = readout;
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
            if (clocks - 1 - start_edge < ADDRESSES)
                cleared[clocks - 1 - start_edge] = readout;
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
    endtask

    task automatic refuse(input logic [1:0] mode_value, input logic sweep_value, input logic [2:0] k,
                          input logic [9:0] m);
        logic signed [17:0] earlier [0:ADDRESSES-1];
        integer same;
        string  name;

        name = $sformatf("refused mode %0d, sweep %0d, k = %0d, M = %0d", mode_value, sweep_value, k, m);
        read_all();
        for (int a = 0; a < ADDRESSES; a++)
            earlier[a] = readouts[a];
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
            if (readouts[a] !== earlier[a])
                same = 0;
        check({name, ", nothing counted"}, same[0] && busy_rises == 0 && error,
              $sformatf("busy rose %0d times, %0s", busy_rises, same ? "words kept" : "words changed"));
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

        $display("sequencer bench: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
