`timescale 1ns / 1ps

// d_cosim lists its nodes most significant bit first. Its Icarus bridge drops bits of a port
// wider than 32, so the signatures come out one word at a time.
//
// Word timing, counted in falling edges from the edge E on which done rises: word w of
// {2k, 2k + 1, 16 + 2k, 17 + 2k} is on readout, with word = w, from edge E + w until edge
// E + w + 1, and again every fourth edge after that. Word 0 is therefore read from E on,
// word 1 from E + 1, word 2 from E + 2 and word 3 from E + 3. Before E, word stays 0. The
// overload bit is the flag of the word on readout and changes on the same edges.
//
// The tone generator's enable and code come out on a port of their own, because out_bits has
// no room left under 32 bits.
module sieve_cosim (
    input  logic [4:0]  in_bits,
    output logic [25:0] out_bits,
    output logic [7:0]  tone_bits
);

    logic [1:0] mode;
    logic [2:0] harmonic;
    logic [9:0] periods;
    logic       loopback;
    integer     mode_arg, harmonic_arg, periods_arg, loopback_arg;

    // a value too wide for its port would otherwise wrap into a setting the sequencer accepts
    initial begin
        if (!$value$plusargs("mode=%d", mode_arg) || !$value$plusargs("harmonic=%d", harmonic_arg)
            || !$value$plusargs("periods=%d", periods_arg)
            || !$value$plusargs("loopback=%d", loopback_arg))
            $fatal(1, "sieve_cosim needs +mode=N, +harmonic=K, +periods=M and +loopback=0|1");
        if (mode_arg < 0 || mode_arg > 3 || harmonic_arg < 0 || harmonic_arg > 7
            || periods_arg < 0 || periods_arg > 1023 || loopback_arg < 0 || loopback_arg > 1)
            $fatal(1, "sieve_cosim: +mode=%0d +harmonic=%0d +periods=%0d +loopback=%0d do not fit their ports",
                   mode_arg, harmonic_arg, periods_arg, loopback_arg);
        mode     = mode_arg[1:0];
        harmonic = harmonic_arg[2:0];
        periods  = periods_arg[9:0];
        loopback = loopback_arg[0];
    end

    logic clk, rst_n;
    assign clk   = in_bits[4];
    assign rst_n = in_bits[3];

    logic chop, chop_q, busy, done, error, overload, tone_enable;
    logic [6:0] tone_code;
    logic signed [17:0] readout;
    logic [1:0] index, lag, word;
    logic [4:0] address;

    sieve_sequencer sequencer (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (in_bits[2]),
        .mode        (mode),
        .sweep       (1'b0),
        .harmonic    (harmonic),
        .periods     (periods),
        .address     (address),
        .d           (in_bits[1]),
        .d_q         (in_bits[0]),
        .loopback    (loopback),
        .chop        (chop),
        .chop_q      (chop_q),
        .busy        (busy),
        .done        (done),
        .error       (error),
        .readout     (readout),
        .overload    (overload),
        .tone_enable (tone_enable),
        .tone_code   (tone_code)
    );

    // The index steps on the edge that raises done, which this register cannot see yet, so
    // it is formed from done and the edges counted since.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            lag <= 2'd0;
        else
            lag <= done ? lag + 2'd1 : 2'd0;
    end
    assign index   = done ? lag + 2'd1 : 2'd0;
    assign address = {index[1], harmonic, index[0]};

    // index of the word that the registered readout shows
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            word <= 2'd0;
        else
            word <= index;
    end

    assign out_bits  = {chop, chop_q, busy, done, error, word, overload, readout};
    assign tone_bits = {tone_enable, tone_code};

endmodule
