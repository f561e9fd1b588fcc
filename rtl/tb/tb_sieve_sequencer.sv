`timescale 1ns / 1ps

module tb_sieve_sequencer;

    localparam real PERIOD  = 868.0556;
    localparam real PI      = 3.141592653589793;
    localparam real GAIN    = 1.5;
    localparam int  SAMPLES = 144;
    localparam int  STORED  = 10;
    localparam int  ADDRESSES = 16;
    localparam int  MAX_CASES = 64;
    localparam int  MAX_TOKENS = 40;
    localparam int  FIXED_FIELDS = 16;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, sweep = 1'b0, d = 1'b0;
    logic [2:0] harmonic = 3'd1;
    logic [9:0] periods = 10'd2;
    logic [3:0] address = 4'd0;
    logic chop, busy, done, error;
    logic signed [17:0] signature_i, signature_q, readout;

    sieve_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;

    task automatic check(input string name, input logic ok, input string detail);
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end else begin
            $display("ok   %s: %s", name, detail);
        end
    endtask

    // ideal first-order modulator around the chopper
    real level = 0.0, offset = 0.0, state = 0.0, sampled = 0.0;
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
        d <= (state >= 0.0);
        sampled <= GAIN * (chop ? 1.0 : -1.0) * tone((clocks - 1) % SAMPLES);
    end

    always @(negedge clk) begin
        #1 state = state + ((sampled + offset) - (d ? 1.0 : -1.0));
    end

    integer done_rises = 0, busy_rises = 0, busy_falls = 0;
    always @(posedge done) done_rises++;
    always @(posedge busy) busy_rises++;
    always @(negedge busy) busy_falls++;

    // table of cases from the model
    string  case_name [0:MAX_CASES-1];
    integer case_sweep [0:MAX_CASES-1];
    integer case_harmonic [0:MAX_CASES-1];
    integer case_periods [0:MAX_CASES-1];
    integer case_start_at [0:MAX_CASES-1];
    integer case_busy_start [0:MAX_CASES-1];
    real    case_offset [0:MAX_CASES-1];
    real    case_level [0:MAX_CASES-1];
    real    case_amplitude [0:MAX_CASES-1][1:4];
    real    case_phase [0:MAX_CASES-1][1:4];
    integer case_expected [0:MAX_CASES-1][0:STORED-1];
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
            for (int i = 1; i < 6; i++)
                if (problem == "" && !is_integer(tokens[i]))
                    problem = $sformatf("field %0d is %s", i + 1, tokens[i]);
            for (int i = 6; i < FIXED_FIELDS; i++)
                if (problem == "" && !is_bits(tokens[i]))
                    problem = $sformatf("field %0d is %s", i + 1, tokens[i]);
        end

        if (problem == "") begin
            if (tokens[1] != "0" && tokens[1] != "1")
                problem = $sformatf("sweep is %s", tokens[1]);
            else begin
                results = (tokens[1] == "1") ? STORED : 2;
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
            case_sweep[cases]      = to_integer(tokens[1]);
            case_harmonic[cases]   = to_integer(tokens[2]);
            case_periods[cases]    = to_integer(tokens[3]);
            case_start_at[cases]   = to_integer(tokens[4]);
            case_busy_start[cases] = to_integer(tokens[5]);
            case_offset[cases]     = to_real(tokens[6]);
            case_level[cases]      = to_real(tokens[7]);
            for (int k = 1; k <= 4; k++) begin
                case_amplitude[cases][k] = to_real(tokens[6 + 2 * k]);
                case_phase[cases][k]     = to_real(tokens[7 + 2 * k]);
            end
            for (int i = 0; i < STORED; i++)
                case_expected[cases][i] = (i < results) ? to_integer(tokens[FIXED_FIELDS + i]) : 0;

            if (case_harmonic[cases] < 0 || case_harmonic[cases] > (case_sweep[cases] ? 7 : 4)
                || case_periods[cases] < 2 || case_periods[cases] > 512 || case_periods[cases] % 2
                || case_start_at[cases] < 0 || case_start_at[cases] >= SAMPLES || case_busy_start[cases] < 0)
                problem = "settings out of range";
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
            address = a[3:0];
            @(negedge clk) #2 readouts[a] = readout;
        end
        address = 4'd0;
    endtask

    function automatic string entry_name(input integer a);
        return $sformatf("I%0d%0d", a % 2 + 1, a / 2);
    endfunction

    task automatic run_case(input integer c);
        logic signed [17:0] earlier [0:ADDRESSES-1];
        logic signed [17:0] later [0:ADDRESSES-1];
        integer start_edge, launch_edge, done_edge, zeroed, k, last_pair, windows, kept, blank;
        string  name;

        name = case_name[c];
        read_all();
        for (int a = 0; a < ADDRESSES; a++)
            earlier[a] = readouts[a];

        level = case_level[c];
        offset = case_offset[c];
        for (int h = 1; h <= 4; h++) begin
            amplitude[h] = case_amplitude[c][h];
            phase[h] = case_phase[c][h];
        end
        sweep = case_sweep[c][0];
        harmonic = case_harmonic[c][2:0];
        periods = case_periods[c][9:0];
        windows = case_sweep[c] ? STORED : 2;

        // start is seen on the edge whose count is start_at, and the window waits for count 0
        while (clocks % SAMPLES != case_start_at[c]) @(negedge clk) #2;
        start_edge = clocks;
        launch_edge = start_edge + (SAMPLES - start_edge % SAMPLES) % SAMPLES;
        done_edge = launch_edge + windows * case_periods[c] * SAMPLES + 1;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        done_rises = 0;
        busy_falls = 0;
        check({name, " started"}, busy && !done && !error, $sformatf("busy %b done %b error %b", busy, done, error));

        // the model's modulator starts its first window from a zero state
        zeroed = 0;
        while (!(zeroed && done) && clocks < done_edge + 8) begin
            if (!zeroed && clocks == launch_edge + 1) begin
                state = 0.0;
                zeroed = 1;
            end
            if (case_busy_start[c] > 0 && clocks == start_edge + case_busy_start[c]) begin
                sweep = !case_sweep[c][0];
                harmonic = 3'd4;
                periods = 10'd4;
                start = 1'b1;
            end else begin
                start = 1'b0;
            end
            @(negedge clk) #2;
        end
        start = 1'b0;
        // done on the clock that counts the last bit
        check({name, " done"}, done === 1'b1 && clocks == done_edge + 1,
              $sformatf("done %b on clock %0d after start, expected on %0d", done, clocks - 1 - start_edge,
                        done_edge - start_edge));

        // done once, busy throughout
        @(negedge clk) #2;
        check({name, " done once, busy throughout"}, done_rises == 1 && busy_falls == 1 && !error,
              $sformatf("done rose %0d times, busy fell %0d times, error %b", done_rises, busy_falls, error));

        // Signatures must equal the model's exactly (tolerance 0 counts), because this modulator
        // takes the same doubles and repeats the model's operations in the same order.
        read_all();
        for (int a = 0; a < ADDRESSES; a++)
            later[a] = readouts[a];
        if (case_sweep[c]) begin
            for (int a = 0; a < STORED; a++)
                check({name, " ", entry_name(a)}, later[a] == case_expected[c][a],
                      $sformatf("%0d, model %0d", later[a], case_expected[c][a]));
            last_pair = 2 * 4;
        end else begin
            k = case_harmonic[c];
            check({name, " ", entry_name(2 * k)}, later[2 * k] == case_expected[c][0],
                  $sformatf("%0d, model %0d", later[2 * k], case_expected[c][0]));
            check({name, " ", entry_name(2 * k + 1)}, later[2 * k + 1] == case_expected[c][1],
                  $sformatf("%0d, model %0d", later[2 * k + 1], case_expected[c][1]));
            kept = 1;
            for (int a = 0; a < STORED; a++)
                if (a / 2 != k && later[a] !== earlier[a])
                    kept = 0;
            check({name, " other harmonics kept"}, kept[0], "entries of other k unchanged");
            last_pair = 0;
        end
        check({name, " signature_i"}, signature_i == case_expected[c][last_pair],
              $sformatf("%0d, model %0d", signature_i, case_expected[c][last_pair]));
        check({name, " signature_q"}, signature_q == case_expected[c][last_pair + 1],
              $sformatf("%0d, model %0d", signature_q, case_expected[c][last_pair + 1]));
        blank = 1;
        for (int a = STORED; a < ADDRESSES; a++)
            if (later[a] !== 18'sd0)
                blank = 0;
        check({name, " unused addresses"}, blank[0], "addresses 10 to 15 read 0");
    endtask

    task automatic refuse(input logic sweep_mode, input logic [2:0] k, input logic [9:0] m);
        logic signed [17:0] earlier [0:ADDRESSES-1];
        logic signed [17:0] later [0:ADDRESSES-1];
        logic signed [17:0] held_i, held_q;
        integer same;
        string  name;

        name = $sformatf("refused sweep %0d, k = %0d, M = %0d", sweep_mode, k, m);
        read_all();
        for (int a = 0; a < ADDRESSES; a++)
            earlier[a] = readouts[a];
        held_i = signature_i;
        held_q = signature_q;
        sweep = sweep_mode;
        harmonic = k;
        periods = m;
        busy_rises = 0;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        check({name, ", flagged"}, error && !busy && !done, $sformatf("error %b busy %b done %b", error, busy, done));

        repeat (2 * SAMPLES) @(negedge clk);
        #2 read_all();
        for (int a = 0; a < ADDRESSES; a++)
            later[a] = readouts[a];
        same = (signature_i === held_i) && (signature_q === held_q);
        for (int a = 0; a < ADDRESSES; a++)
            if (later[a] !== earlier[a])
                same = 0;
        check({name, ", nothing counted"}, same[0] && busy_rises == 0 && error,
              $sformatf("busy rose %0d times, %0s", busy_rises,
                        same ? "results kept" : "results changed"));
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
        refuse(1'b0, 3'd5, 10'd2);
        refuse(1'b0, 3'd7, 10'd4);
        refuse(1'b0, 3'd1, 10'd3);
        refuse(1'b0, 3'd1, 10'd0);
        refuse(1'b0, 3'd2, 10'd514);
        refuse(1'b0, 3'd0, 10'd1023);
        refuse(1'b1, 3'd0, 10'd5);
        refuse(1'b1, 3'd3, 10'd0);

        // a good start clears the error
        sweep = 1'b0;
        harmonic = 3'd1;
        periods = 10'd2;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        check("good start after a refused one", busy && !error, $sformatf("busy %b error %b", busy, error));

        $display("sequencer bench: %0d failures", failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
