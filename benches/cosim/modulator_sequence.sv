// the modulator's outputs after each FBC edge, for decks that drive the detector from sources:
// one line 'edge modulus half weight' an edge, +nfrac= and +edges= set the word and the count
`timescale 1ps/1ps

module modulator_sequence;

    reg         clk;
    reg         rst_n;
    wire [21:0] dout;
    integer     edges;
    integer     edge_index;

    loop_logic modulator (
        .din  ({rst_n, clk}),
        .dout (dout)
    );

    initial begin
        if (!$value$plusargs("edges=%d", edges) || edges < 1) begin
            $display("modulator_sequence: +edges= is missing");
            $finish;
        end
        clk   = 1'b0;
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        for (edge_index = 0; edge_index < edges; edge_index = edge_index + 1) begin
            #1000 clk = 1'b1;
            #100 $display("%0d %0d %0d %0d", edge_index, dout[21:20] + 8, dout[19:16], $countones(dout[15:0]));
            #900 clk = 1'b0;
        end
        $finish;
    end

endmodule
