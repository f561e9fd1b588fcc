`timescale 1ns / 1ps

module sieve_sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               sweep,
    input  logic [2:0]         harmonic,
    input  logic [9:0]         periods,
    input  logic [3:0]         address,
    input  logic               d,
    output logic               chop,
    output logic               busy,
    output logic               done,
    output logic               error,
    output logic signed [17:0] signature_i,
    output logic signed [17:0] signature_q,
    output logic signed [17:0] readout
);

    localparam logic [7:0] LAST_PHASE    = 8'd143;
    localparam logic [2:0] LAST_HARMONIC = 3'd4;
    localparam int         STORED        = 10;

    typedef enum logic [2:0] {IDLE, ARMED, RUN_I, RUN_Q, DRAIN} state_t;

    // what the counter needs to know of each launched sample
    typedef struct packed {
        logic       valid;
        logic       quadrature;
        logic       second_half;
        logic       first;
        logic       last;
        logic [2:0] harmonic;
    } tag_t;

    state_t      state;
    logic [7:0]  phase;
    logic [16:0] sample;
    logic [7:0]  position;
    logic        sweep_held;
    logic [2:0]  harmonic_held;
    logic [9:0]  periods_held;
    logic [1:0]  drain_count;
    tag_t        tag_launch, tag_wait;

    // settings
    logic       settings_ok;
    logic [2:0] first_harmonic;
    assign settings_ok    = (sweep || (harmonic <= LAST_HARMONIC)) && (periods != 10'd0)
                            && !periods[0] && (periods <= 10'd512);
    assign first_harmonic = sweep ? 3'd0 : harmonic;

    // square wave of period 144/k samples
    logic [7:0] wave_length, quadrature_start;
    always_comb begin
        case (harmonic_held)
            3'd1:    begin wave_length = 8'd144; quadrature_start = 8'd108; end
            3'd2:    begin wave_length = 8'd72;  quadrature_start = 8'd54;  end
            3'd3:    begin wave_length = 8'd48;  quadrature_start = 8'd36;  end
            3'd4:    begin wave_length = 8'd36;  quadrature_start = 8'd27;  end
            default: begin wave_length = 8'd144; quadrature_start = 8'd0;   end
        endcase
    end

    // window of M periods and its half
    logic [16:0] window_length, half_length;
    assign half_length   = {1'b0, periods_held, 6'd0} + {4'd0, periods_held, 3'd0};
    assign window_length = {half_length[15:0], 1'b0};

    logic running, last_sample, second_half, wave_high, quadrature, sweep_continues;
    assign running         = (state == RUN_I) || (state == RUN_Q);
    assign last_sample     = running && (sample == window_length - 17'd1);
    assign second_half     = running && (sample >= half_length);
    assign quadrature      = (state == RUN_Q);
    assign wave_high       = (harmonic_held == 3'd0) || (position < {1'b0, wave_length[7:1]});
    assign sweep_continues = sweep_held && (harmonic_held != LAST_HARMONIC);

    logic [7:0] position_next;
    assign position_next = (position == wave_length - 8'd1) ? 8'd0 : position + 8'd1;

    // free-running sample phase; start never restarts it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 8'd0;
        else
            phase <= (phase == LAST_PHASE) ? 8'd0 : phase + 8'd1;
    end

    // window sequence and chopper
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            sample        <= 17'd0;
            position      <= 8'd0;
            sweep_held    <= 1'b0;
            harmonic_held <= 3'd1;
            periods_held  <= 10'd2;
            drain_count   <= 2'd0;
            chop          <= 1'b1;
            tag_launch    <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            error         <= 1'b0;
        end else begin
            tag_launch <= '0;

            case (state)
                IDLE: begin
                    if (start && settings_ok) begin
                        sweep_held    <= sweep;
                        harmonic_held <= first_harmonic;
                        periods_held  <= periods;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        error         <= 1'b0;
                        if (phase == 8'd0) begin
                            state               <= RUN_I;
                            sample              <= 17'd1;
                            position            <= 8'd1;
                            chop                <= 1'b1;
                            tag_launch.valid    <= 1'b1;
                            tag_launch.first    <= 1'b1;
                            tag_launch.harmonic <= first_harmonic;
                        end else begin
                            state    <= ARMED;
                            position <= 8'd0;
                        end
                    end else if (start) begin
                        error <= 1'b1;
                        done  <= 1'b0;
                    end
                end

                ARMED: begin
                    if (phase == 8'd0) begin
                        state               <= RUN_I;
                        sample              <= 17'd1;
                        position            <= 8'd1;
                        chop                <= 1'b1;
                        tag_launch.valid    <= 1'b1;
                        tag_launch.first    <= 1'b1;
                        tag_launch.harmonic <= harmonic_held;
                    end
                end

                RUN_I, RUN_Q: begin
                    // q(n) = s_k(n) h(n), so the chopper crosses when exactly one is negative
                    chop                   <= wave_high ^ second_half;
                    tag_launch.valid       <= 1'b1;
                    tag_launch.quadrature  <= quadrature;
                    tag_launch.second_half <= second_half;
                    tag_launch.first       <= (sample == 17'd0);
                    tag_launch.last        <= last_sample;
                    tag_launch.harmonic    <= harmonic_held;

                    // the next window starts on the following edge, at count 0 again
                    if (last_sample) begin
                        sample <= 17'd0;
                        if (state == RUN_I) begin
                            state    <= RUN_Q;
                            position <= quadrature_start;
                        end else if (sweep_continues) begin
                            state         <= RUN_I;
                            position      <= 8'd0;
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
                    chop <= 1'b1;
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

    // counting, two edges behind the chopper
    logic signed [17:0] count, step, total;
    logic [STORED-1:0][17:0] stored;
    assign step  = (d ^ tag_wait.second_half) ? 18'sd1 : -18'sd1;
    assign total = (tag_wait.first ? 18'sd0 : count) + step;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tag_wait    <= '0;
            count       <= 18'sd0;
            signature_i <= 18'sd0;
            signature_q <= 18'sd0;
            stored      <= '0;
            readout     <= 18'sd0;
        end else begin
            tag_wait <= tag_launch;

            // the half-window flip: +d in the first half, -d in the second
            if (tag_wait.valid)
                count <= total;

            // results change once a window, when its last bit is in
            if (tag_wait.valid && tag_wait.last) begin
                if (tag_wait.quadrature)
                    signature_q <= total;
                else
                    signature_i <= total;
                for (int index = 0; index < STORED; index++)
                    if ({tag_wait.harmonic, tag_wait.quadrature} == 4'(index))
                        stored[index] <= total;
            end

            // readout at address 2k for I1k and 2k + 1 for I2k
            readout <= (address < 4'(STORED)) ? stored[address] : 18'sd0;
        end
    end

endmodule
