`timescale 1ps/1ps

module reset_tb;

    logic        refclk = 0;
    logic        fbc = 0;
    logic        rst_n = 1;
    logic        en;
    logic [14:0] bt;
    logic [2:0]  gain;
    logic [1:0]  psel;
    logic        pre;
    logic        track_hold;
    logic        cnt_en;
    logic [1:0]  mod;
    logic [3:0]  half;
    logic [15:0] weight;
    logic [23:0] reg_rdata;

    tonra_logic dut (
        .refclk     (refclk),
        .fbc        (fbc),
        .rst_n      (rst_n),
        .en         (en),
        .bt         (bt),
        .gain       (gain),
        .psel       (psel),
        .pre        (pre),
        .track_hold (track_hold),
        .cnt_en     (cnt_en),
        .count      (10'd0),
        .mod        (mod),
        .half       (half),
        .weight     (weight),
        .reg_write  (1'b0),
        .reg_addr   (4'd0),
        .reg_wdata  (24'd0),
        .reg_rdata  (reg_rdata)
    );

    // fbc a little slower than the reference, as before lock
    always #1000 refclk = ~refclk;
    always #1130 fbc = ~fbc;

    logic [81:0] outputs;
    logic [81:0] unknown = '0;

    assign outputs = {en, bt, gain, psel, pre, track_hold, cnt_en, mod, half, weight, reg_rdata};

    // bits that are x or z at any sample
    task automatic sample();
        for (int k = 0; k < $bits(outputs); k++)
            if ($isunknown(outputs[k]))
                unknown[k] = 1'b1;
    endtask

    initial begin
        repeat (5) @(posedge refclk);
        rst_n = 0;
        repeat (5) @(posedge refclk);
        #1 sample();
        rst_n = 1;
        @(posedge refclk);
        #1 sample();
        repeat (20) @(posedge refclk);
        #1 sample();
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
