// d_cosim wrapper of the modulator for the loop decks (Icarus, one vector each way)
// din  = {rst_n, fbc}
// dout = {mod[1:0], half[3:0], therm[15:0]}
`timescale 1ps/1ps

module loop_logic (
    input  wire [1:0]  din,
    output wire [21:0] dout
);

    real nfrac;
    reg  [3:0]  nint;
    reg  [19:0] alpha;
    reg         pi_en;
    integer     pi_arg;
    integer     log_fd;

    wire [1:0]  mod;
    wire [3:0]  half;
    wire [15:0] therm;

    initial begin
        if (!$value$plusargs("nfrac=%f", nfrac)) begin
            $display("loop_logic: +nfrac= is missing");
            $finish;
        end
        if (nfrac < 8.0 || nfrac > 9.6) begin
            $display("loop_logic: nfrac %f is outside 8.0 to 9.6", nfrac);
            $finish;
        end
        nint  = $rtoi(nfrac);
        alpha = $rtoi((nfrac - nint) * 1048576.0 + 0.5);
        if (!$value$plusargs("pi_en=%d", pi_arg))
            pi_arg = 1;
        pi_en = (pi_arg != 0);
        // ngspice's model line takes no text value, so the log has a fixed name
        log_fd = 0;
        if ($test$plusargs("log"))
            log_fd = $fopen("logic_cycles.txt", "w");
    end

    tonra_modulator modulator (
        .clk   (din[0]),
        .rst_n (din[1]),
        .hold  (1'b0),
        .pi_en (pi_en),
        .nint  (nint),
        .alpha (alpha),
        .mod   (mod),
        .half  (half),
        .therm (therm)
    );

    assign dout = {mod, half, therm};

    // one line a reference cycle: time of the fbc edge, modulus, weight
    always @(posedge din[0])
        if (log_fd != 0)
            #1 $fdisplay(log_fd, "%0t %0d %0d", $time, mod + 8, $countones(therm));

endmodule
