`timescale 1ns / 1ps

module sieve_sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [1:0]         mode,
    input  logic               sweep,
    input  logic [2:0]         harmonic,
    input  logic [9:0]         periods,
    input  logic [4:0]         address,
    input  logic               d,
    input  logic               d_q,
    input  logic               loopback,
    output logic               chop,
    output logic               chop_q,
    output logic               busy,
    output logic               done,
    output logic               error,
    output logic signed [17:0] readout,
    output logic               overload,
    output logic               tone_enable,
    output logic [6:0]         tone_code
);

    localparam logic [7:0]  LAST_PHASE    = 8'd143;
    localparam logic [2:0]  LAST_HARMONIC = 3'd4;
    localparam logic [1:0]  TIME_SHARED   = 2'd0;
    localparam logic [1:0]  CROSS_CHECK   = 2'd2;
    localparam int          WORDS         = 10;

    // overload rule
    localparam int RUN_LIMIT  = 30;
    localparam int EDGE_RUN   = 6;
    localparam int EDGE_CARRY = 1;

    // no window reaches this count, since |MN| <= 73,728
    localparam logic signed [17:0] UNWRITTEN = 18'sh20000;

    typedef enum logic [2:0] {IDLE, ARMED, RUN_FIRST, RUN_SECOND, DRAIN} state_t;

    // what the counters need to know of each launched sample
    typedef struct packed {
        logic       valid;
        logic       second;
        logic       dual;
        logic       second_half;
        logic       first;
        logic       last;
        logic [2:0] harmonic;
        logic       polarity_i;
        logic       polarity_q;
    } tag_t;

    state_t      state;
    logic [7:0]  phase;
    logic [16:0] sample;
    logic [7:0]  position;
    logic [1:0]  mode_held;
    logic        sweep_held;
    logic [2:0]  harmonic_held;
    logic [9:0]  periods_held;
    logic [1:0]  drain_count;
    tag_t        tag_launch, tag_wait;

    // settings
    logic       settings_ok, accept, begin_window;
    logic [2:0] first_harmonic;
    assign settings_ok    = (mode != 2'd3) && (sweep || (harmonic <= LAST_HARMONIC))
                            && (periods != 10'd0) && !periods[0] && (periods <= 10'd512);
    assign first_harmonic = sweep ? 3'd0 : harmonic;
    assign accept         = (state == IDLE) && start && settings_ok;
    assign begin_window   = (accept || (state == ARMED)) && (phase == 8'd0);

    // settings of the sample launched on this edge
    logic       running, launching, launch_second, launch_dual;
    logic [2:0] launch_harmonic;
    logic [7:0] launch_position;
    assign running         = (state == RUN_FIRST) || (state == RUN_SECOND);
    assign launching       = running || begin_window;
    assign launch_second   = (state == RUN_SECOND);
    assign launch_position = running ? position : 8'd0;
    assign launch_harmonic = (state == IDLE) ? first_harmonic : harmonic_held;
    assign launch_dual     = (state == IDLE) ? (mode != TIME_SHARED) : (mode_held != TIME_SHARED);

    // window of M periods and its half
    logic [16:0] window_length, half_length;
    assign half_length   = {1'b0, periods_held, 6'd0} + {4'd0, periods_held, 3'd0};
    assign window_length = {half_length[15:0], 1'b0};

    logic last_sample, second_half;
    assign last_sample = running && (sample == window_length - 17'd1);
    assign second_half = running && (sample >= half_length);

    // square waves of period 144/k samples, the quadrature one a quarter period later
    logic [7:0] wave_length, quarter;
    always_comb begin
        case (launch_harmonic)
            3'd2:    wave_length = 8'd72;
            3'd3:    wave_length = 8'd48;
            3'd4:    wave_length = 8'd36;
            default: wave_length = 8'd144;
        endcase
    end
    assign quarter = {2'b00, wave_length[7:2]};

    logic in_phase_wave, quadrature_wave, wave_i, wave_q;
    assign in_phase_wave   = (launch_harmonic == 3'd0) || (launch_position < {1'b0, wave_length[7:1]});
    assign quadrature_wave = (launch_harmonic == 3'd0)
                             || ((launch_position >= quarter)
                                 && (launch_position < {1'b0, wave_length[7:1]} + quarter));

    // modulator I takes the in-phase wave in the first window, modulator Q the other one
    assign wave_i = launch_second ? quadrature_wave : in_phase_wave;
    assign wave_q = launch_second ? in_phase_wave : quadrature_wave;

    // q(n) = s_k(n) h(n), so a chopper crosses when exactly one is negative
    logic polarity_i, polarity_q;
    assign polarity_i = wave_i ^ second_half;
    assign polarity_q = !launch_dual || (wave_q ^ second_half);

    logic [7:0] position_next;
    assign position_next = (launch_position == wave_length - 8'd1) ? 8'd0 : launch_position + 8'd1;

    logic more_windows, sweep_continues;
    assign more_windows    = (state == RUN_FIRST) && ((mode_held == TIME_SHARED) || (mode_held == CROSS_CHECK));
    assign sweep_continues = sweep_held && (harmonic_held != LAST_HARMONIC);

    // free-running sample phase; start never restarts it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 8'd0;
        else
            phase <= (phase == LAST_PHASE) ? 8'd0 : phase + 8'd1;
    end

    // tone generator on from the setting alone, so it settles before reset lets go
    assign tone_enable = loopback;

    // level of the sample launched on this edge, n = p, 72 - p or p - 144 by phase
    logic       tone_negative;
    logic [7:0] tone_fold;
    logic [5:0] tone_level;
    assign tone_negative = (phase > 8'd72);
    assign tone_fold     = tone_negative ? phase - 8'd72 : phase;
    assign tone_level    = (tone_fold > 8'd36) ? 6'(8'd72 - tone_fold) : tone_fold[5:0];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            tone_code <= 7'd0;
        else if (tone_enable)
            tone_code <= {tone_negative, tone_level};
        else
            tone_code <= 7'd0;
    end

    // window sequence and choppers
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            sample        <= 17'd0;
            position      <= 8'd0;
            mode_held     <= TIME_SHARED;
            sweep_held    <= 1'b0;
            harmonic_held <= 3'd1;
            periods_held  <= 10'd2;
            drain_count   <= 2'd0;
            chop          <= 1'b1;
            chop_q        <= 1'b1;
            tag_launch    <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            error         <= 1'b0;
        end else begin
            tag_launch <= '0;

            if (launching) begin
                chop                   <= polarity_i;
                chop_q                 <= polarity_q;
                tag_launch.valid       <= 1'b1;
                tag_launch.second      <= launch_second;
                tag_launch.dual        <= launch_dual;
                tag_launch.second_half <= second_half;
                tag_launch.first       <= !running || (sample == 17'd0);
                tag_launch.last        <= last_sample;
                tag_launch.harmonic    <= launch_harmonic;
                tag_launch.polarity_i  <= polarity_i;
                tag_launch.polarity_q  <= polarity_q;
            end

            case (state)
                IDLE: begin
                    if (accept) begin
                        mode_held     <= mode;
                        sweep_held    <= sweep;
                        harmonic_held <= first_harmonic;
                        periods_held  <= periods;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        error         <= 1'b0;
                        if (begin_window) begin
                            state    <= RUN_FIRST;
                            sample   <= 17'd1;
                            position <= position_next;
                        end else begin
                            state <= ARMED;
                        end
                    end else if (start) begin
                        error <= 1'b1;
                        done  <= 1'b0;
                    end
                end

                ARMED: begin
                    if (begin_window) begin
                        state    <= RUN_FIRST;
                        sample   <= 17'd1;
                        position <= position_next;
                    end
                end

                RUN_FIRST, RUN_SECOND: begin
                    // the next window starts on the following edge, at count 0 again
                    if (last_sample) begin
                        sample   <= 17'd0;
                        position <= 8'd0;
                        if (more_windows) begin
                            state <= RUN_SECOND;
                        end else if (sweep_continues) begin
                            state         <= RUN_FIRST;
                            harmonic_held <= harmonic_held + 3'd1;
                        end else begin
                            state       <= DRAIN;
                            drain_count <= 2'd1;
                        end
                    end else begin
                        sample   <= sample + 17'd1;
                        position <= position_next;
                    end
                end

                DRAIN: begin
                    chop   <= 1'b1;
                    chop_q <= 1'b1;
                    if (drain_count == 2'd0) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        drain_count <= drain_count - 2'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // counting, two edges behind the choppers
    logic signed [17:0] count_i, count_q, step_i, step_q, total_i, total_q;
    assign step_i  = (d ^ tag_wait.second_half) ? 18'sd1 : -18'sd1;
    assign step_q  = (d_q ^ tag_wait.second_half) ? 18'sd1 : -18'sd1;
    assign total_i = (tag_wait.first ? 18'sd0 : count_i) + step_i;
    assign total_q = (tag_wait.first ? 18'sd0 : count_q) + step_q;

    // overload of modulators I (0) and Q (1), with the bit of this edge taken
    localparam int RUN_BITS = $clog2(RUN_LIMIT + 1);
    typedef logic [RUN_BITS-1:0] run_t;
    localparam run_t RUN_TOP = run_t'(RUN_LIMIT);

    logic       window_start;
    logic [1:0] taking, bit_now, polarity_now, bit_last, polarity_last, edge_now;
    logic [1:0] flag, flag_next;
    run_t [1:0] run, after, run_next, after_next;
    assign window_start = tag_wait.first;
    assign taking       = {tag_wait.valid && tag_wait.dual, tag_wait.valid};
    assign bit_now      = {d_q, d};
    assign polarity_now = {tag_wait.polarity_q, tag_wait.polarity_i};

    // Both lengths stop at RUN_LIMIT. A run that long has set the flag already, and a shorter
    // run can only exceed a shorter carry, so stopping them never changes a flag.
    always_comb begin
        for (int m = 0; m < 2; m++) begin
            edge_now[m] = !window_start && (polarity_now[m] != polarity_last[m]);

            if (window_start || (bit_now[m] != bit_last[m]))
                run_next[m] = run_t'(1);
            else if (run[m] == RUN_TOP)
                run_next[m] = RUN_TOP;
            else
                run_next[m] = run[m] + run_t'(1);

            // 0 until the window's first edge
            if (window_start)
                after_next[m] = '0;
            else if (edge_now[m])
                after_next[m] = run_t'(1);
            else if ((after[m] == '0) || (after[m] == RUN_TOP))
                after_next[m] = after[m];
            else
                after_next[m] = after[m] + run_t'(1);

            flag_next[m] = (!window_start && flag[m])
                           || (32'(run_next[m]) >= RUN_LIMIT)
                           || ((32'(run_next[m]) >= EDGE_RUN) && (32'(after_next[m]) >= EDGE_CARRY)
                               && (run_next[m] > after_next[m]));
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_last      <= 2'b00;
            polarity_last <= 2'b00;
            run           <= '0;
            after         <= '0;
            flag          <= 2'b00;
        end else begin
            for (int m = 0; m < 2; m++) begin
                if (taking[m]) begin
                    bit_last[m]      <= bit_now[m];
                    polarity_last[m] <= polarity_now[m];
                    run[m]           <= run_next[m];
                    after[m]         <= after_next[m];
                    flag[m]          <= flag_next[m];
                end
            end
        end
    end

    // words 2k and 2k + 1 from the first window, 16 + 2k and 17 + 2k from the swapped one
    logic       store_i, store_q;
    logic [4:0] address_i, address_q;
    assign store_i   = tag_wait.valid && tag_wait.last;
    assign store_q   = store_i && tag_wait.dual;
    assign address_i = {tag_wait.second && tag_wait.dual, tag_wait.harmonic, tag_wait.second};
    assign address_q = {tag_wait.second, tag_wait.harmonic, !tag_wait.second};

    // addresses 0 to 9 in words 0 to 9, addresses 16 to 25 in words 10 to 19
    logic [2*WORDS-1:0][17:0] stored, stored_next;
    always_comb begin
        stored_next = stored;
        for (int word = 0; word < 2 * WORDS; word++) begin
            if (store_i && (address_i == 5'(word < WORDS ? word : word + 16 - WORDS)))
                stored_next[word] = total_i;
            if (store_q && (address_q == 5'(word < WORDS ? word : word + 16 - WORDS)))
                stored_next[word] = total_q;
        end
        if (accept)
            stored_next = {2 * WORDS{UNWRITTEN}};
    end

    // each word's overload flag, written and cleared with the word
    logic               flag_i, flag_q;
    logic [2*WORDS-1:0] flags, flags_next;
    assign flag_i = flag_next[0];
    assign flag_q = flag_next[1];
    always_comb begin
        flags_next = flags;
        for (int word = 0; word < 2 * WORDS; word++) begin
            if (store_i && (address_i == 5'(word < WORDS ? word : word + 16 - WORDS)))
                flags_next[word] = flag_i;
            if (store_q && (address_q == 5'(word < WORDS ? word : word + 16 - WORDS)))
                flags_next[word] = flag_q;
        end
        if (accept)
            flags_next = '0;
    end

    logic       address_used;
    logic [4:0] read_word;
    assign address_used = (address[3:0] < 4'(WORDS));
    assign read_word    = address[4] ? {1'b0, address[3:0]} + 5'(WORDS) : {1'b0, address[3:0]};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tag_wait <= '0;
            count_i  <= 18'sd0;
            count_q  <= 18'sd0;
            stored   <= {2 * WORDS{UNWRITTEN}};
            readout  <= UNWRITTEN;
        end else begin
            tag_wait <= tag_launch;

            // the half-window flip: +d in the first half, -d in the second
            if (tag_wait.valid)
                count_i <= total_i;
            if (tag_wait.valid && tag_wait.dual)
                count_q <= total_q;

            stored <= stored_next;

            // A word written on this edge is read at once, because in parallel mode both words
            // of the window are written on the edge that raises done.
            readout <= address_used ? stored_next[read_word] : UNWRITTEN;
        end
    end

    // the flag of the word on readout, on the same edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flags    <= '0;
            overload <= 1'b0;
        end else begin
            flags    <= flags_next;
            overload <= address_used && flags_next[read_word];
        end
    end

endmodule
