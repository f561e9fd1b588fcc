`timescale 1ns / 1ps

module tb_sieve_sequencer_reset;

    localparam real PERIOD = 868.0556;

    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, d = 1'b0;
    logic [2:0] harmonic = 3'd1;
    logic [9:0] periods = 10'd2;
    logic chop, busy, done, error;
    logic signed [17:0] signature_i, signature_q;

    sieve_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer unknown = 0;
    integer checks = 0;
    integer seed = 7;

    task automatic check_known(input string when);
        checks++;
        if ((^{chop, busy, done, error, signature_i, signature_q}) === 1'bx) begin
            unknown++;
            $display("unknown output %s at %0t: %b %b %b %b %h %h", when, $time, chop, busy, done, error, signature_i, signature_q);
        end
    endtask

    // random bits and settings, reset at random times, including mid-window
    always @(posedge clk) d <= $random(seed);

    initial begin
        #(PERIOD * 0.3) rst_n = 1'b0;
        #1 check_known("in the first reset");
        #(PERIOD * 2) rst_n = 1'b1;
        for (int round = 0; round < 40; round++) begin
            harmonic = $urandom(seed) % 6;
            periods = 2 * ($urandom(seed) % 3 + 1);
            @(negedge clk) #2 start = 1'b1;
            @(negedge clk) #2 start = 1'b0;
            repeat ($urandom(seed) % 900) @(negedge clk);
            #($urandom(seed) % 800) rst_n = 1'b0;
            #1 check_known("during reset");
            @(negedge clk) #1 check_known("on a clock edge in reset");
            #(PERIOD / 3) rst_n = 1'b1;
            @(negedge clk) #1 check_known("after reset");
        end
        $display("reset test: %0d checks, %0d unknown", checks, unknown);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
