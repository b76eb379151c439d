`timescale 1ps / 1ps

// d_cosim container: vectors rather than single ports, because vlnggen reorders ports.
// d_cosim maps the first node of each bracket to the most significant bit, port after port.
// No port is wider than 32 bits: the Icarus shim reads one 32-bit word of each port's value.
module heastep_sequencer_cosim (
    input  logic [4:0]  inputs,
    output logic [29:0] outputs,
    output logic [7:0]  code
);

    logic       sample, en_low, en_high, strobe_en, done;
    logic [8:1] dh, dl;
    logic [9:1] b;
    logic [7:0] d;

    heastep_sequencer sequencer (
        .CLK       (inputs[4]),
        .RST_N     (inputs[3]),
        .EN        (inputs[2]),
        .FORCE_HIGH(inputs[1]),
        .CMP       (inputs[0]),
        .SAMPLE    (sample),
        .EN_LOW    (en_low),
        .EN_HIGH   (en_high),
        .STROBE_EN (strobe_en),
        .DH        (dh),
        .DL        (dl),
        .B         (b),
        .D         (d),
        .DONE      (done)
    );

    assign outputs = {sample, en_low, en_high, strobe_en,
                      dh[1], dh[2], dh[3], dh[4], dh[5], dh[6], dh[7], dh[8],
                      dl[1], dl[2], dl[3], dl[4], dl[5], dl[6], dl[7], dl[8],
                      b[1], b[2], b[3], b[4], b[5], b[6], b[7], b[8], b[9], done};
    assign code = d;

endmodule
