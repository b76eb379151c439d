`timescale 1ps / 1ps

// d_cosim container: vectors rather than single ports, because vlnggen reorders ports.
// d_cosim maps the first node of each bracket to the most significant bit, port after port.
// No port is wider than 32 bits: the Icarus shim reads one 32-bit word of each port's value.
module heastep_sequencer_cosim (
    input  logic [20:0] inputs,
    output logic [22:0] outputs,
    output logic [7:0]  code
);

    logic       sample, en_low, en_high, strobe_en, done;
    logic [8:1] high, low;
    logic [9:1] step, b;
    logic [7:0] d;

    assign high = {inputs[9], inputs[10], inputs[11], inputs[12], inputs[13], inputs[14], inputs[15], inputs[16]};
    assign low = {inputs[1], inputs[2], inputs[3], inputs[4], inputs[5], inputs[6], inputs[7], inputs[8]};

    heastep_sequencer sequencer (
        .CLK       (inputs[20]),
        .RST_N     (inputs[19]),
        .EN        (inputs[18]),
        .FORCE_HIGH(inputs[17]),
        .DH        (high),
        .DL        (low),
        .B9        (inputs[0]),
        .SAMPLE    (sample),
        .EN_LOW    (en_low),
        .EN_HIGH   (en_high),
        .STROBE_EN (strobe_en),
        .STEP      (step),
        .B         (b),
        .D         (d),
        .DONE      (done)
    );

    assign outputs = {sample, en_low, en_high, strobe_en,
                      step[1], step[2], step[3], step[4], step[5], step[6], step[7], step[8], step[9],
                      b[1], b[2], b[3], b[4], b[5], b[6], b[7], b[8], b[9], done};
    assign code = d;

endmodule
