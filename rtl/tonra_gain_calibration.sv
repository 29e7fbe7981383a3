module tonra_gain_calibration #(
    parameter real GAIN_RATIO = 1.16,
    parameter real CAL_DESIGN = 14.45
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [23:0] nfrac,
    input  logic        window_done,
    input  logic [9:0]  count,
    input  logic        qp,
    input  logic [1:0]  rb,
    output logic        measure,
    output logic [1:0]  psel,
    output logic [2:0]  code,
    output logic [11:0] difference,
    output logic        done,
    output logic        out_of_range
);

    // boundary j lies between codes j - 1 and j, at GAIN_RATIO ** (j - 3.5), 12 fraction bits
    function automatic logic [15:0] boundary(input int j);
        return 16'($rtoi(4096.0 * GAIN_RATIO ** (real'(j) - 3.5) + 0.5));
    endfunction

    localparam logic [15:0] BOUNDARY_0 = boundary(0);
    localparam logic [15:0] BOUNDARY_1 = boundary(1);
    localparam logic [15:0] BOUNDARY_2 = boundary(2);
    localparam logic [15:0] BOUNDARY_3 = boundary(3);
    localparam logic [15:0] BOUNDARY_4 = boundary(4);
    localparam logic [15:0] BOUNDARY_5 = boundary(5);
    localparam logic [15:0] BOUNDARY_6 = boundary(6);
    localparam logic [15:0] BOUNDARY_7 = boundary(7);
    localparam logic [15:0] BOUNDARY_8 = boundary(8);

    // design difference per unit of NFRAC, 8 fraction bits
    localparam logic [15:0] DESIGN = 16'($rtoi(256.0 * CAL_DESIGN + 0.5));

    typedef enum logic [1:0] {
        WAIT,
        UPPER,
        LOWER,
        COMPARE
    } phase_t;

    phase_t      phase;
    logic [10:0] ck_edges;
    logic [1:0]  ckb_low;
    logic [1:0]  ckb_lead;
    logic [11:0] half_periods;
    logic [11:0] upper_half_periods;
    logic [3:0]  index;
    logic [3:0]  boundaries_below;
    logic [15:0] boundary_value;
    logic [27:0] scaled;
    logic [27:0] product;
    logic [39:0] wanted;
    logic [39:0] wanted_product;
    logic        boundary_below;
    logic [3:0]  total_below;

    always_comb begin
        case (index)
            4'd0:    boundary_value = BOUNDARY_0;
            4'd1:    boundary_value = BOUNDARY_1;
            4'd2:    boundary_value = BOUNDARY_2;
            4'd3:    boundary_value = BOUNDARY_3;
            4'd4:    boundary_value = BOUNDARY_4;
            4'd5:    boundary_value = BOUNDARY_5;
            4'd6:    boundary_value = BOUNDARY_6;
            4'd7:    boundary_value = BOUNDARY_7;
            default: boundary_value = BOUNDARY_8;
        endcase
    end

    // half periods of the window: ck edges are 2 q - qp, and the ckb edges lie within one
    // of them, so their two low bits (2 rb1 - rb0) place them
    assign ck_edges     = {count, 1'b0} - {10'd0, qp};
    assign ckb_low      = {rb[1], 1'b0} - {1'b0, rb[0]};
    assign ckb_lead     = ckb_low - ck_edges[1:0] + 2'd1;
    assign half_periods = {ck_edges, 1'b0} + {10'd0, ckb_lead} - 12'd1;

    // a difference of 2048 or more is a negative one and counts as zero
    assign scaled         = difference[11] ? '0 : {16'd0, difference} * {12'd0, boundary_value};
    assign wanted_product = {16'd0, nfrac} * {24'd0, DESIGN};

    // products are registered, so each compare uses the previous index
    assign boundary_below = {product, 16'd0} < {4'd0, wanted};
    assign total_below    = boundaries_below + {3'd0, boundary_below};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase              <= WAIT;
            psel               <= 2'b00;
            code               <= 3'd3;
            upper_half_periods <= '0;
            difference         <= '0;
            index              <= '0;
            boundaries_below   <= '0;
            product            <= '0;
            wanted             <= '0;
            measure            <= 1'b0;
            done               <= 1'b0;
            out_of_range       <= 1'b0;
        end else begin
            measure <= 1'b0;
            done    <= 1'b0;

            if (start) begin
                wanted       <= wanted_product;
                phase        <= UPPER;
                psel         <= 2'b01;
                code         <= 3'd3;
                measure      <= 1'b1;
                out_of_range <= 1'b0;
            end else if (abort) begin
                phase <= WAIT;
                psel  <= 2'b00;
            end else begin
                case (phase)
                    WAIT: ;

                    // vpre + dV, the slower step
                    UPPER: if (window_done) begin
                        upper_half_periods <= half_periods;
                        phase              <= LOWER;
                        psel               <= 2'b10;
                        measure            <= 1'b1;
                    end

                    // the counter may wrap once, which the 12-bit difference absorbs
                    LOWER: if (window_done) begin
                        difference       <= half_periods - upper_half_periods;
                        phase            <= COMPARE;
                        psel             <= 2'b00;
                        index            <= '0;
                        boundaries_below <= '0;
                    end

                    // one boundary a cycle, then the code is the count less one, clamped
                    COMPARE: begin
                        product <= scaled;
                        if (index != 4'd0)
                            boundaries_below <= total_below;
                        if (index != 4'd9) begin
                            index <= index + 4'd1;
                        end else begin
                            phase        <= WAIT;
                            done         <= 1'b1;
                            out_of_range <= total_below == 4'd0 || total_below == 4'd9;
                            if (total_below == 4'd0)
                                code <= 3'd0;
                            else if (total_below == 4'd9)
                                code <= 3'd7;
                            else
                                code <= 3'(total_below - 4'd1);
                        end
                    end

                    default: phase <= WAIT;
                endcase
            end
        end
    end

endmodule
