`timescale 1ns / 1ps

// d_cosim lists its nodes most significant bit first. Its Icarus bridge drops bits of a port
// wider than 32, so both signatures share one bus: I until done, then Q.
module sieve_cosim (
    input  logic [3:0]  in_bits,
    output logic [21:0] out_bits
);

    logic [2:0] harmonic;
    logic [9:0] periods;
    integer     harmonic_arg, periods_arg;

    initial begin
        if (!$value$plusargs("harmonic=%d", harmonic_arg) || !$value$plusargs("periods=%d", periods_arg))
            $fatal(1, "sieve_cosim needs +harmonic=K and +periods=M");
        harmonic = harmonic_arg[2:0];
        periods  = periods_arg[9:0];
    end

    logic chop, busy, done, error;
    logic signed [17:0] signature_i, signature_q, readout;

    sieve_sequencer sequencer (
        .clk         (in_bits[3]),
        .rst_n       (in_bits[2]),
        .start       (in_bits[1]),
        .sweep       (1'b0),
        .d           (in_bits[0]),
        .harmonic    (harmonic),
        .periods     (periods),
        .address     (4'd0),
        .chop        (chop),
        .busy        (busy),
        .done        (done),
        .error       (error),
        .signature_i (signature_i),
        .signature_q (signature_q),
        .readout     (readout)
    );

    assign out_bits = {chop, busy, done, error, done ? signature_q : signature_i};

endmodule
