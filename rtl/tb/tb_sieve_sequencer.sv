`timescale 1ns / 1ps

module tb_sieve_sequencer;

    localparam real PERIOD = 868.0556;
    localparam real PI = 3.14159265358979;
    localparam real GAIN = 1.5;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, d = 1'b0;
    logic [2:0] harmonic = 3'd1;
    logic [9:0] periods = 10'd2;
    logic chop, busy, done, error;
    logic signed [17:0] signature_i, signature_q;

    sieve_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ideal first-order modulator around the chopper
    real amplitude [0:4];
    real phase [0:4];
    real offset = 0.0, state = 0.0, sampled = 0.0;
    integer sample_index = 0;
    integer failures = 0;

    function automatic real tone(input integer n);
        real value;
        value = offset;
        for (int k = 1; k <= 4; k++)
            value += amplitude[k] * $sin(2.0 * PI * k * n / 144.0 + phase[k]);
        return value;
    endfunction

    // the tone is locked to the sample phase that reset starts
    always @(negedge clk)
        if (rst_n) sample_index <= sample_index + 1;

    always @(posedge clk) begin
        d <= (state >= 0.0);
        sampled <= GAIN * (chop ? 1.0 : -1.0) * tone(sample_index - 1);
    end

    always @(negedge clk) begin
        #1 state = state + sampled - (d ? 1.0 : -1.0);
    end

    task automatic measure(input logic [2:0] k, input logic [9:0] m);
        harmonic = k;
        periods = m;
        @(negedge clk) #2 start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        wait (done);
    endtask

    task automatic check(input string name, input real expected, input integer got, input real tolerance);
        if ((got - expected) > tolerance || (expected - got) > tolerance) begin
            failures++;
            $display("FAIL %s: %0d against %0.2f", name, got, expected);
        end else begin
            $display("ok   %s: %0d against %0.2f", name, got, expected);
        end
    endtask

    real scale;

    initial begin
        for (int k = 0; k <= 4; k++) begin
            amplitude[k] = 0.0;
            phase[k] = 0.0;
        end
        amplitude[1] = 0.5;
        phase[1] = PI / 6.0;
        offset = 0.03;

        #(3 * PERIOD) rst_n = 1'b1;
        #(5.3 * PERIOD);

        measure(3'd1, 10'd2);
        scale = GAIN * 2 * 144 * 2.0 / PI;
        check("i11", scale * 0.5 * $cos(PI / 6.0), signature_i, 4.5);
        check("i21", -scale * 0.5 * $sin(PI / 6.0), signature_q, 4.5);

        measure(3'd0, 10'd2);
        check("i10", GAIN * 288 * 0.03, signature_i, 4.5);

        measure(3'd2, 10'd4);
        check("i12", 0.0, signature_i, 4.5);

        // a k = 3 window started some periods and 24 clocks later keeps the tone's phase,
        // so the leak correction removes the A3/3 term instead of adding it
        amplitude[1] = 0.4;
        phase[1] = 0.0;
        amplitude[3] = 0.15;
        phase[3] = 0.0;
        offset = 0.0;
        repeat (3 * 144 + 24) @(negedge clk);
        measure(3'd1, 10'd2);
        check("i11 with the third harmonic", scale * (0.4 + 0.05), signature_i, 4.5);
        repeat (5 * 144 + 24) @(negedge clk);
        measure(3'd3, 10'd2);
        check("i13 started off the period", scale * 0.15, signature_i, 4.5);
        check("i23 started off the period", 0.0, signature_q, 4.5);

        // start while busy is ignored
        harmonic = 3'd1;
        periods = 10'd2;
        @(negedge clk) #2 start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        repeat (200) @(negedge clk);
        harmonic = 3'd4;
        periods = 10'd4;
        #2 start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        wait (done);
        check("i11 with a start while busy", scale * (0.4 + 0.05), signature_i, 4.5);

        // bad settings count nothing
        measure(3'd1, 10'd2);
        harmonic = 3'd5;
        @(negedge clk) #2 start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        @(negedge clk);
        if (!error || busy) begin
            failures++;
            $display("FAIL k = 5 not refused");
        end

        $display("sequencer bench: %0d failures", failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
