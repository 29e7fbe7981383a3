// d_cosim wrapper for the settling run's behavioural divider, which works on the oscillator's
// phase: the deck compares the phase with the count boundary of the next FBA edge, and this
// model moves the boundary on each falling FBC edge, as the divider takes its codes at the end
// of the high time and uses them one cycle later. The deck's levels move the boundary in a ramp,
// which would sweep the phase through the high window, so the window is disabled meanwhile.
// din  = {rst_n, fbc}
// dout = {enable, boundary[11:0], high_time[3:0], weight[4:0]}, 22 bits, since the Icarus
// bridge takes at most 32; the deck turns the weight back into its thermometer code
`timescale 1ps/1ps

module phase_divider (
    input  wire [1:0]  din,
    output wire [21:0] dout
);

    wire [21:0] logic_out;
    wire [1:0]  mod  = logic_out[21:20];
    wire [3:0]  half = logic_out[19:16];

    reg        enable;
    reg [11:0] boundary;
    reg [3:0]  high_time;
    reg [3:0]  next_modulus;
    reg [4:0]  weight;

    // the bridge's first level is not an edge, so reset is made to fall at 1 ps
    reg early;
    initial begin
        early = 1'b1;
        #1 early = 1'b0;
    end

    loop_logic modulator (
        .din  ({din[1] | early, din[0]}),
        .dout (logic_out)
    );

    // the first FBA edge ends a count of 8; the deck's initial phase assumes it
    initial begin
        enable       = 1'b0;
        boundary     = 12'd8;
        high_time    = 4'd9;
        next_modulus = 4'd8;
        weight       = 5'd0;
    end

    // the window opens once the levels have settled after reset
    always @(posedge din[1])
        enable <= #100 1'b1;

    always @(negedge din[0])
        if (din[1]) begin
            enable       <= #20 1'b0;
            boundary     <= #60 boundary + {8'd0, next_modulus};
            high_time    <= #60 half;
            next_modulus <= #60 4'd8 + {2'd0, mod};
            enable       <= #120 1'b1;
        end

    // weight register on the falling FBC edge
    always @(negedge din[0])
        if (din[1])
            weight <= #12 5'($countones(logic_out[15:0]));

    assign dout = {enable, boundary, high_time, weight};

endmodule
