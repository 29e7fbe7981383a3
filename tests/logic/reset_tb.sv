`timescale 1ps/1ps

module reset_tb;

    logic        refclk = 0;
    logic        fbc = 0;
    logic        rst_n = 1;
    logic        en;
    logic [14:0] bt;
    logic [1:0]  coarse;
    logic [2:0]  gain;
    logic [1:0]  psel;
    logic        pre;
    logic        track_hold;
    logic        cnt_en;
    logic [1:0]  mod;
    logic [3:0]  half;
    logic [15:0] weight;
    logic [3:0]  reg_addr = 0;
    logic [23:0] reg_rdata;

    tonra_logic dut (
        .refclk     (refclk),
        .fbc        (fbc),
        .rst_n      (rst_n),
        .en         (en),
        .bt         (bt),
        .coarse     (coarse),
        .gain       (gain),
        .psel       (psel),
        .pre        (pre),
        .track_hold (track_hold),
        .cnt_en     (cnt_en),
        .count      (10'd0),
        .qp         (1'b0),
        .rb         (2'd0),
        .mod        (mod),
        .half       (half),
        .weight     (weight),
        .reg_write  (1'b0),
        .reg_addr   (reg_addr),
        .reg_wdata  (24'd0),
        .reg_rdata  (reg_rdata)
    );

    // fbc a little slower than the reference, as before lock
    always #1000 refclk = ~refclk;
    always #1130 fbc = ~fbc;

    logic [59:0] outputs;
    logic [59:0] unknown = '0;
    logic [95:0] registers_unknown = '0;
    integer      wrong_values = 0;

    assign outputs = {en, bt, coarse, gain, psel, pre, track_hold, cnt_en, mod, half, weight};

    // register values while run is low: NFRAC, CONTROL, STATUS (idle, code 1, gain 3, band 8), COUNT
    localparam logic [95:0] RESET_VALUES = {24'h000000, 24'h020070, 24'h000002, 24'h8d3333};

    // bits that are x or z at any sample, every register read
    task automatic sample();
        for (int k = 0; k < $bits(outputs); k++)
            if ($isunknown(outputs[k]))
                unknown[k] = 1'b1;
        for (int address = 0; address < 4; address++) begin
            reg_addr = 4'(address);
            #1;
            for (int k = 0; k < 24; k++)
                if ($isunknown(reg_rdata[k]))
                    registers_unknown[24 * address + k] = 1'b1;
            if (reg_rdata !== RESET_VALUES[24 * address +: 24])
                wrong_values++;
        end
        reg_addr = 4'd0;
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
        $display("reset_unknowns = %0d", $countones(unknown) + $countones(registers_unknown));
        $display("reset_wrong_values = %0d", wrong_values);
        $finish;
    end

endmodule
