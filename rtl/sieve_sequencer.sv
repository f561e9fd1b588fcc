`timescale 1ns / 1ps

module sieve_sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [2:0]         harmonic,
    input  logic [9:0]         periods,
    input  logic               d,
    output logic               chop,
    output logic               busy,
    output logic               done,
    output logic               error,
    output logic signed [17:0] signature_i,
    output logic signed [17:0] signature_q
);

    localparam logic [7:0] LAST_PHASE = 8'd143;

    typedef enum logic [2:0] {IDLE, ARMED, RUN_I, RUN_Q, DRAIN} state_t;

    state_t      state;
    logic [7:0]  phase;
    logic [16:0] sample;
    logic [7:0]  position;
    logic [2:0]  harmonic_held;
    logic [9:0]  periods_held;
    logic [1:0]  drain_count;

    logic signed [17:0] acc_i, acc_q;

    // tag of each launched sample: valid, quadrature, second half
    logic [2:0] tag_launch, tag_wait;

    // settings
    logic settings_ok;
    assign settings_ok = (harmonic <= 3'd4) && (periods != 10'd0) && !periods[0]
                         && (periods <= 10'd512);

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

    logic [16:0] window_length, half_length;
    assign half_length   = {periods_held, 6'd0} + {3'd0, periods_held, 3'd0};
    assign window_length = {half_length[15:0], 1'b0};

    logic running, last_sample, second_half, wave_high, quadrature;
    assign running     = (state == RUN_I) || (state == RUN_Q);
    assign last_sample = running && (sample == window_length - 17'd1);
    assign second_half = running && (sample >= half_length);
    assign quadrature  = (state == RUN_Q);
    assign wave_high   = (harmonic_held == 3'd0) || (position < {1'b0, wave_length[7:1]});

    logic [7:0] position_next;
    assign position_next = (position == wave_length - 8'd1) ? 8'd0 : position + 8'd1;

    // free-running sample phase; start never restarts it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 8'd0;
        else
            phase <= (phase == LAST_PHASE) ? 8'd0 : phase + 8'd1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            sample        <= 17'd0;
            position      <= 8'd0;
            harmonic_held <= 3'd1;
            periods_held  <= 10'd2;
            drain_count   <= 2'd0;
            chop          <= 1'b1;
            tag_launch    <= 3'd0;
            busy          <= 1'b0;
            done          <= 1'b0;
            error         <= 1'b0;
        end else begin
            tag_launch <= 3'd0;

            case (state)
                IDLE: begin
                    if (start && settings_ok) begin
                        harmonic_held <= harmonic;
                        periods_held  <= periods;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        error         <= 1'b0;
                        if (phase == 8'd0) begin
                            state      <= RUN_I;
                            sample     <= 17'd1;
                            position   <= 8'd1;
                            chop       <= 1'b1;
                            tag_launch <= 3'b100;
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
                        state      <= RUN_I;
                        sample     <= 17'd1;
                        position   <= position_next;
                        chop       <= wave_high;
                        tag_launch <= 3'b100;
                    end
                end

                RUN_I, RUN_Q: begin
                    // q(n) = s_k(n) h(n), so the chopper crosses when exactly one is negative
                    chop       <= wave_high ^ second_half;
                    tag_launch <= {1'b1, quadrature, second_half};
                    if (last_sample) begin
                        sample   <= 17'd0;
                        position <= (state == RUN_I) ? quadrature_start : 8'd0;
                        if (state == RUN_I) begin
                            state <= RUN_Q;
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
    logic signed [17:0] step;
    assign step = (d ^ tag_wait[0]) ? 18'sd1 : -18'sd1;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tag_wait    <= 3'd0;
            acc_i       <= 18'sd0;
            acc_q       <= 18'sd0;
            signature_i <= 18'sd0;
            signature_q <= 18'sd0;
        end else begin
            tag_wait <= tag_launch;

            // the half-window flip: +d in the first half, -d in the second
            if ((state == IDLE) && start && settings_ok) begin
                acc_i <= 18'sd0;
                acc_q <= 18'sd0;
            end else if (tag_wait[2] && tag_wait[1]) begin
                acc_q <= acc_q + step;
            end else if (tag_wait[2]) begin
                acc_i <= acc_i + step;
            end

            // signatures change once a window, when its last bit is in
            if (tag_wait[2] && !tag_wait[1] && tag_launch[1])
                signature_i <= acc_i + step;
            if (tag_wait[2] && tag_wait[1] && !tag_launch[2])
                signature_q <= acc_q + step;
        end
    end

endmodule
