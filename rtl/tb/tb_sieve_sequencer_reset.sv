`timescale 1ns / 1ps

module tb_sieve_sequencer_reset;

    localparam real PERIOD = 868.0556;
    localparam int  ADDRESSES = 32;
    localparam logic signed [17:0] UNWRITTEN = 18'sh20000;

    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, sweep = 1'b0, d = 1'b0, d_q = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [2:0] harmonic = 3'd1;
    logic [9:0] periods = 10'd2;
    logic [4:0] address = 5'd0;
    logic chop, chop_q, busy, done, error, overload;
    logic signed [17:0] readout;
    logic loopback = 1'b1, tone_enable;
    logic [6:0] tone_code;

    sieve_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer unknown = 0;
    integer wrong = 0;
    integer unset = 0;
    integer checks = 0;
    integer seed = 7;

    task automatic check_known(input string when);
        checks++;
        if ((^{chop, chop_q, busy, done, error, readout, overload, tone_enable, tone_code}) === 1'bx) begin
            unknown++;
            $display("unknown output %s, address %0d, at %0t: chop %b chop_q %b busy %b done %b error %b readout %h overload %b tone_enable %b tone_code %b",
                     when, address, $time, chop, chop_q, busy, done, error, readout, overload, tone_enable,
                     tone_code);
        end
    endtask

    // the sequencer's sample count
    integer clocks = 0;
    always @(negedge clk or negedge rst_n)
        if (!rst_n) clocks <= 0;
        else clocks <= clocks + 1;

    // {n < 0, |n|} of the tone's sample launched on the edge that leaves count clocks
    function automatic logic [6:0] tone_after(input integer count);
        integer p, n;
        if (!rst_n || !loopback || count == 0)
            return 7'd0;
        p = (count - 1) % 144;
        n = (p <= 36) ? p : ((p <= 108) ? 72 - p : p - 144);
        return {n < 0, 6'((n < 0) ? -n : n)};
    endfunction

    // The values that reset leaves, until the next start. The enable follows loopback throughout,
    // and the code is 0 in reset and follows the count from reset on.
    task automatic check_reset_values(input string when);
        if ({chop, chop_q, busy, done, error} !== 5'b11000 || readout !== UNWRITTEN || overload !== 1'b0
            || tone_enable !== loopback || tone_code !== tone_after(clocks)) begin
            wrong++;
            $display("wrong value %s, address %0d, at %0t: chop %b chop_q %b busy %b done %b error %b readout %0d overload %b tone_enable %b tone_code %b",
                     when, address, $time, chop, chop_q, busy, done, error, readout, overload, tone_enable,
                     tone_code);
        end
    endtask

    // random bits from both modulators, or ones while held
    logic held = 1'b0;
    always @(posedge clk) begin
        d <= 1'($random(seed)) | held;
        d_q <= 1'($random(seed)) | held;
    end

    // start seen on count 0 when aligned, so the windows begin on that clock
    task automatic launch(input logic aligned, input logic [1:0] mode_value, input logic sweep_mode,
                          input logic [2:0] k, input logic [9:0] m);
        mode = mode_value;
        sweep = sweep_mode;
        harmonic = k;
        periods = m;
        @(negedge clk) #2;
        while (aligned && clocks % 144 != 0) @(negedge clk) #2;
        start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
    endtask

    // Words measured on held bits must be flagged before the reset, or the reset would clear
    // nothing that the test can see.
    task automatic check_flagged(input string when, input logic [4:0] first, input logic [4:0] second);
        logic [4:0] addresses[2];
        addresses = '{first, second};
        foreach (addresses[i]) begin
            address = addresses[i];
            @(negedge clk) #1;
            if (overload !== 1'b1) begin
                unset++;
                $display("flag unset %s, address %0d: overload %b", when, address, overload);
            end
        end
        address = 5'd0;
    endtask

    // reset, then every output at every readout address
    task automatic reset_now(input string when);
        integer earlier;
        earlier = unknown;
        rst_n = 1'b0;
        #1 check_known({when, ", in reset"});
        check_reset_values({when, ", in reset"});
        @(negedge clk) #1 check_known({when, ", clock edge in reset"});
        check_reset_values({when, ", clock edge in reset"});
        #(PERIOD / 3) rst_n = 1'b1;
        for (int a = 0; a < ADDRESSES; a++) begin
            address = a[4:0];
            @(negedge clk) #1 check_known({when, ", after reset"});
            check_reset_values({when, ", after reset"});
        end
        address = 5'd0;
        $display("reset %s: %0d unknown", when, unknown - earlier);
    endtask

    initial begin
        // power-up, nothing defined yet
        #(PERIOD * 0.3) reset_now("at power-up");

        // idle after a finished measurement, flagged
        held = 1'b1;
        launch(1'b1, 2'd0, 1'b0, 3'd1, 10'd2);
        wait (done);
        held = 1'b0;
        repeat (10) @(negedge clk);
        check_flagged("when idle", 5'd2, 5'd3);
        #5 reset_now("when idle");

        // waiting for count 0, from a start seen on count 51
        while (clocks % 144 != 50) @(negedge clk) #2;
        launch(1'b0, 2'd0, 1'b0, 3'd3, 10'd2);
        repeat (20) @(negedge clk);
        #5 reset_now("while armed");

        // single measurement, in the quadrature window
        launch(1'b1, 2'd0, 1'b0, 3'd2, 10'd4);
        repeat (700) @(negedge clk);
        #5 reset_now("mid window");

        // sweep, in the windows of k = 2
        launch(1'b1, 2'd0, 1'b1, 3'd0, 10'd2);
        repeat (1400) @(negedge clk);
        #5 reset_now("mid sweep");

        // sweep, after its last sample is launched and before done
        launch(1'b1, 2'd0, 1'b1, 3'd0, 10'd2);
        repeat (2880) @(negedge clk);
        if (!busy || done)
            $display("sweep ended early: busy %b done %b", busy, done);
        #5 reset_now("at the end of a sweep");

        // reset that falls together with a clock edge
        launch(1'b1, 2'd0, 1'b1, 3'd0, 10'd4);
        repeat (2000) @(negedge clk);
        reset_now("on a clock edge, mid sweep");

        // parallel mode, in its window and after done
        launch(1'b1, 2'd1, 1'b0, 3'd3, 10'd2);
        repeat (150) @(negedge clk);
        #5 reset_now("in a parallel window");
        held = 1'b1;
        launch(1'b1, 2'd1, 1'b0, 3'd1, 10'd2);
        wait (done);
        held = 1'b0;
        check_flagged("after a parallel measurement", 5'd2, 5'd3);
        repeat (1) @(negedge clk);
        #5 reset_now("after a parallel measurement");

        // cross-check mode, in the swapped window and at the end of a sweep
        launch(1'b1, 2'd2, 1'b0, 3'd2, 10'd2);
        repeat (400) @(negedge clk);
        #5 reset_now("in a swapped window");
        launch(1'b1, 2'd2, 1'b1, 3'd0, 10'd2);
        repeat (2880) @(negedge clk);
        if (!busy || done)
            $display("cross-check sweep ended early: busy %b done %b", busy, done);
        #5 reset_now("at the end of a cross-check sweep");

        // random settings, mode 3 among them, reset at random times
        for (int round = 0; round < 30; round++) begin
            loopback = round[0];
            launch($urandom(seed) % 2, $urandom(seed) % 4, $urandom(seed) % 2, $urandom(seed) % 8,
                   2 * ($urandom(seed) % 3 + 1));
            repeat ($urandom(seed) % 3000) @(negedge clk);
            #($urandom(seed) % 800) reset_now($sformatf("in random round %0d", round));
        end

        $display("reset test: %0d checks, %0d unknown, %0d wrong values, %0d flags unset", checks, unknown, wrong,
                 unset);
        $display("unknown_outputs = %0d", unknown);
        $display("wrong_reset_values = %0d", wrong);
        $display("unset_flags = %0d", unset);
        $finish;
    end

endmodule
