// first-order phase accumulator, divider modulus, requantized interpolator weights

module tonra_modulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic        pi_en,
    input  logic [3:0]  nint,
    input  logic [19:0] alpha,
    output logic [1:0]  mod,
    output logic [3:0]  half,
    output logic [15:0] therm
);

    logic [19:0] acc;
    logic [15:0] err;
    logic [1:0]  mod_q;
    logic [4:0]  weight;

    // acc is the residue of the edge that the outputs set up: the divider takes
    // mod for the cycle after that edge, WREG takes the weights for that edge
    logic [19:0] acc_next;
    logic [19:0] acc_after;
    logic        carry_next;
    logic [20:0] requant;

    // acc_next = acc + alpha is kept in a register of its own, so that no path
    // chains two additions at the fastest fbc
    assign acc_after  = acc_next + alpha;
    assign carry_next = acc_next > ~alpha;

    // 16 acc plus the last error: integer part is the weight, fraction the new error
    assign requant = {1'b0, acc_next} + {5'b0, err};

    // a held modulator still follows alpha in acc_next
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc      <= '0;
            acc_next <= '0;
            err      <= '0;
            mod_q    <= '0;
            weight   <= '0;
        end else if (hold) begin
            acc_next <= acc + alpha;
        end else begin
            acc      <= acc_next;
            acc_next <= acc_after;
            err      <= requant[15:0];
            mod_q    <= 2'(nint - 4'd8) + {1'b0, carry_next};
            weight   <= requant[20:16];
        end
    end

    // round(nint + alpha) half periods of high time
    assign half = nint + {3'b0, alpha[19]};
    assign mod  = mod_q;

    always_comb begin
        for (int j = 0; j < 16; j++)
            therm[j] = pi_en && (weight > 5'(j));
    end

endmodule
