// d_cosim wrapper for the behavioural loop: libvvp runs one Icarus model a process,
// so the behavioural divider and the modulator share this one
// din  = {rst_n, ck}
// dout = {fba, fbab, fbb, fbbb, fbc, therm[15:0]}
`timescale 1fs/1fs

module beh_digital (
    input  wire [1:0]  din,
    output wire [20:0] dout
);

    wire [4:0]  feedback;
    wire [21:0] logic_out;

    div_beh divider (
        .din  ({logic_out[21:16], din[0]}),
        .dout (feedback)
    );

    loop_logic modulator (
        .din  ({din[1], feedback[0]}),
        .dout (logic_out)
    );

    assign dout = {feedback, logic_out[15:0]};

endmodule
