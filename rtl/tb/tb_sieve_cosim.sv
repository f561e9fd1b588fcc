`timescale 1ns / 1ps

module tb_sieve_cosim;

    localparam real PERIOD = 868.0556;
    localparam int  EDGES = 12;
    localparam logic signed [17:0] UNWRITTEN = 18'sh20000;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, d = 1'b0, d_q = 1'b0;
    logic [25:0] out_bits;
    logic [7:0]  tone_bits;

    sieve_cosim dut (.in_bits({clk, rst_n, start, d, d_q}), .out_bits(out_bits), .tone_bits(tone_bits));

    logic chop, chop_q, busy, done, error, overload;
    logic [1:0] word;
    logic signed [17:0] readout;
    assign {chop, chop_q, busy, done, error, word, overload, readout} = out_bits;

    // the same sequencer on its own, read through its address afterwards
    integer mode_arg, harmonic_arg, periods_arg, loopback_arg;
    logic [4:0] address = 5'd0;
    logic reference_chop, reference_chop_q, reference_busy, reference_done, reference_error;
    logic reference_overload, reference_tone_enable;
    logic [6:0] reference_tone_code;
    logic signed [17:0] reference_readout;

    initial begin
        if (!$value$plusargs("mode=%d", mode_arg) || !$value$plusargs("harmonic=%d", harmonic_arg)
            || !$value$plusargs("periods=%d", periods_arg) || !$value$plusargs("loopback=%d", loopback_arg))
            $fatal(1, "tb_sieve_cosim needs +mode=N, +harmonic=K, +periods=M and +loopback=0|1");
    end

    sieve_sequencer reference (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .mode        (mode_arg[1:0]),
        .sweep       (1'b0),
        .harmonic    (harmonic_arg[2:0]),
        .periods     (periods_arg[9:0]),
        .address     (address),
        .d           (d),
        .d_q         (d_q),
        .loopback    (loopback_arg[0]),
        .chop        (reference_chop),
        .chop_q      (reference_chop_q),
        .busy        (reference_busy),
        .done        (reference_done),
        .error       (reference_error),
        .readout     (reference_readout),
        .overload    (reference_overload),
        .tone_enable (reference_tone_enable),
        .tone_code   (reference_tone_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Random bits, unlike for the two modulators. Modulator I's bit is held high for 40 clocks
    // of the first window, so its first word is flagged.
    integer seed = 11, since_start = 0;
    always @(posedge clk) begin
        d <= 1'($random(seed)) | (since_start >= 150 && since_start < 190);
        d_q <= 1'($random(seed));
    end
    always @(negedge clk)
        since_start <= (busy || start) ? since_start + 1 : 0;

    integer failures = 0, checks = 0;

    // tone bits against the bare sequencer on every edge from time zero, reset included
    integer tone_edges = 0, tone_mismatches = 0, tone_coded = 0, tone_enabled = 0;
    always @(negedge clk) begin
        #1;
        tone_edges++;
        if (tone_bits !== {reference_tone_enable, reference_tone_code})
            tone_mismatches++;
        if (tone_bits[6:0] != 7'd0)
            tone_coded++;
        if (tone_bits[7] === loopback_arg[0])
            tone_enabled++;
    end

    task automatic check(input string name, input logic ok, input string detail);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end else begin
            $display("ok   %s: %s", name, detail);
        end
    endtask

    logic [1:0]         seen_word [0:EDGES-1];
    logic signed [17:0] seen_readout [0:EDGES-1];
    logic               seen_overload [0:EDGES-1];
    logic signed [17:0] words [0:3];
    logic               flags [0:3];
    integer mismatches, early, first_seen, clocks;
    logic dual_written;

    initial begin
        #1;
        #(3.3 * PERIOD) rst_n = 1'b1;
        repeat (50) @(negedge clk);
        #2 start = 1'b1;
        @(negedge clk) #2 start = 1'b0;
        check("started", busy === 1'b1 && error === 1'b0, $sformatf("busy %b error %b", busy, error));

        // before done: the control bits follow the sequencer and word stays 0, on word 0
        address = {2'b00, harmonic_arg[2:0]} << 1;
        mismatches = 0;
        early = 0;
        clocks = 0;
        while (done !== 1'b1 && clocks < 2 * 512 * 144 + 300) begin
            if ({chop, chop_q, busy, done, error}
                !== {reference_chop, reference_chop_q, reference_busy, reference_done, reference_error})
                mismatches++;
            if (word !== 2'd0 || {readout, overload} !== {reference_readout, reference_overload})
                early++;
            @(negedge clk) #2;
            clocks++;
        end
        check("done", done === 1'b1, $sformatf("done %b after %0d clocks", done, clocks));
        check("word before done", early == 0,
              $sformatf("word other than 0, or readout and overload other than word 0's, on %0d clocks", early));

        // edge E, on which done rises, and the edges after it
        for (int edge_index = 0; edge_index < EDGES; edge_index++) begin
            seen_word[edge_index] = word;
            seen_readout[edge_index] = readout;
            seen_overload[edge_index] = overload;
            if ({chop, chop_q, busy, done, error}
                !== {reference_chop, reference_chop_q, reference_busy, reference_done, reference_error})
                mismatches++;
            @(negedge clk) #2;
        end
        check("control bits", mismatches == 0, $sformatf("%0d clocks differ from the sequencer", mismatches));
        check("tone bits", tone_mismatches == 0 && tone_enabled == tone_edges,
              $sformatf("%0d of %0d edges differ from the sequencer, enable other than +loopback on %0d",
                        tone_mismatches, tone_edges, tone_edges - tone_enabled));
        check("tone code", loopback_arg[0] ? tone_coded > tone_edges / 2 : tone_coded == 0,
              $sformatf("code other than 0 on %0d of %0d edges with loopback %0d", tone_coded, tone_edges,
                        loopback_arg));

        // the four words through the sequencer's own address
        for (int w = 0; w < 4; w++) begin
            address = {w[1], harmonic_arg[2:0], w[0]};
            @(negedge clk) #2;
            words[w] = reference_readout;
            flags[w] = reference_overload;
        end

        for (int edge_index = 0; edge_index < EDGES; edge_index++)
            check($sformatf("edge E + %0d", edge_index),
                  seen_word[edge_index] === 2'(edge_index % 4) && seen_readout[edge_index] === words[edge_index % 4],
                  $sformatf("word %0d readout %0d, expected word %0d readout %0d", seen_word[edge_index],
                            seen_readout[edge_index], edge_index % 4, words[edge_index % 4]));
        for (int edge_index = 0; edge_index < EDGES; edge_index++)
            check($sformatf("overload on edge E + %0d", edge_index),
                  seen_overload[edge_index] === flags[edge_index % 4],
                  $sformatf("overload %b, expected the flag %b of word %0d", seen_overload[edge_index],
                            flags[edge_index % 4], edge_index % 4));

        // A flag shown one to three edges off its word is caught only if the four flags do not
        // repeat every two words.
        check("flags of the words", flags[0] === 1'b1 && {flags[0], flags[1]} !== {flags[2], flags[3]},
              $sformatf("%b %b %b %b, the held bits must flag word 0 and the flags must not repeat every two words",
                        flags[0], flags[1], flags[2], flags[3]));

        for (int w = 0; w < 4; w++) begin
            first_seen = -1;
            for (int edge_index = EDGES - 1; edge_index >= 0; edge_index--)
                if (seen_word[edge_index] === 2'(w))
                    first_seen = edge_index;
            check($sformatf("word %0d first on", w), first_seen == w,
                  $sformatf("edge E + %0d, expected E + %0d", first_seen, w));
        end

        check("words 0 and 1 written", words[0] !== UNWRITTEN && words[1] !== UNWRITTEN,
              $sformatf("%0d, %0d", words[0], words[1]));
        dual_written = words[2] !== UNWRITTEN && words[3] !== UNWRITTEN;
        if (mode_arg == 2)
            check("words 2 and 3 written", dual_written, $sformatf("%0d, %0d", words[2], words[3]));
        else
            check("words 2 and 3 unwritten", words[2] === UNWRITTEN && words[3] === UNWRITTEN,
                  $sformatf("%0d, %0d", words[2], words[3]));

        $display("cosim wrapper, mode %0d, k = %0d, M = %0d, loopback %0d: %0d checks, %0d failures", mode_arg,
                 harmonic_arg, periods_arg, loopback_arg, checks, failures);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "cosim wrapper test failed");
        $finish;
    end

endmodule
