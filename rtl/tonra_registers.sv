module tonra_registers (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [23:0] reg_wdata,
    output logic [23:0] reg_rdata,

    // configuration
    output logic [23:0] nfrac,
    output logic        nfrac_written,
    output logic        run,
    output logic        band_override_enable,
    output logic [3:0]  band_override,
    output logic        gain_override_enable,
    output logic [2:0]  gain_override,
    output logic        coarse_override_enable,
    output logic [1:0]  coarse_override,

    // status and counts
    input  logic [18:0] status,
    input  logic [9:0]  last_count,
    input  logic [11:0] difference,

    // modulator copy, changed only while the modulator is held
    input  logic        sequencer_hold,
    output logic        hold_request,
    output logic [3:0]  modulator_nint,
    output logic [19:0] modulator_alpha,
    output logic        modulator_pi_en
);

    localparam logic [23:0] NFRAC_RESET = {4'd8, 20'd865075};
    localparam int          SETTLE      = 8;

    logic [13:0] control;
    logic [2:0]  held_cycles;
    logic [2:0]  stable_cycles;
    logic        pending;
    logic        pi_en;

    assign run                    = control[0];
    assign pi_en                  = control[1];
    assign band_override_enable   = control[2];
    assign band_override          = control[6:3];
    assign gain_override_enable   = control[7];
    assign gain_override          = control[10:8];
    assign coarse_override_enable = control[11];
    assign coarse_override        = control[13:12];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nfrac         <= NFRAC_RESET;
            control       <= 14'b00_0_000_0_0000_0_1_0;
            nfrac_written <= 1'b0;
        end else begin
            nfrac_written <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    4'd0: begin
                        nfrac         <= reg_wdata;
                        nfrac_written <= 1'b1;
                    end
                    4'd1: control <= reg_wdata[13:0];
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            4'd0:    reg_rdata = nfrac;
            4'd1:    reg_rdata = {10'd0, control};
            4'd2:    reg_rdata = {5'd0, status};
            4'd3:    reg_rdata = {2'd0, difference, last_count};
            default: reg_rdata = '0;
        endcase
    end

    // modulator copy: the hold must have crossed before the copy changes, and the
    // copy must have been still for a while before the hold is let go
    assign pending = {modulator_nint, modulator_alpha, modulator_pi_en} != {nfrac, pi_en};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            modulator_nint  <= NFRAC_RESET[23:20];
            modulator_alpha <= NFRAC_RESET[19:0];
            modulator_pi_en <= 1'b1;
            held_cycles     <= '0;
            stable_cycles   <= 3'(SETTLE - 1);
            hold_request    <= 1'b1;
        end else begin
            hold_request <= sequencer_hold || pending || stable_cycles != 3'(SETTLE - 1);

            if (!hold_request)
                held_cycles <= '0;
            else if (held_cycles != 3'(SETTLE - 1))
                held_cycles <= held_cycles + 3'd1;

            if (hold_request && held_cycles == 3'(SETTLE - 1) && pending) begin
                {modulator_nint, modulator_alpha} <= nfrac;
                modulator_pi_en                   <= pi_en;
                stable_cycles                     <= '0;
            end else if (stable_cycles != 3'(SETTLE - 1)) begin
                stable_cycles <= stable_cycles + 3'd1;
            end
        end
    end

endmodule
