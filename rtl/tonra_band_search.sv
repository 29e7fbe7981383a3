module tonra_band_search #(
    parameter int REACH_SHIFT = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [24:0] target,
    input  logic        window_done,
    input  logic [9:0]  count,
    output logic        measure,
    output logic [3:0]  band,
    output logic        done,
    output logic        error_low,
    output logic        error_high
);

    typedef enum logic [1:0] {
        WAIT,
        APPROXIMATE,
        BOTTOM,
        CHOOSE
    } phase_t;

    phase_t      phase;
    logic [3:0]  trial_bit;
    logic [3:0]  low_band;
    logic [3:0]  high_band;
    logic [9:0]  low_count;
    logic [9:0]  high_count;
    logic        low_valid;
    logic        high_valid;

    logic        below;
    logic [24:0] low_distance;
    logic [24:0] high_distance;
    logic [24:0] reach;

    // counts carry 15 fraction bits to meet the target
    assign below         = {count, 15'd0} < target;
    assign low_distance  = target - {low_count, 15'd0};
    assign high_distance = {high_count, 15'd0} - target;
    assign reach         = target >> REACH_SHIFT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= WAIT;
            trial_bit  <= '0;
            band       <= 4'd8;
            low_band   <= '0;
            high_band  <= '0;
            low_count  <= '0;
            high_count <= '0;
            low_valid  <= 1'b0;
            high_valid <= 1'b0;
            measure    <= 1'b0;
            done       <= 1'b0;
            error_low  <= 1'b0;
            error_high <= 1'b0;
        end else begin
            measure <= 1'b0;
            done    <= 1'b0;

            if (start) begin
                phase      <= APPROXIMATE;
                trial_bit  <= 4'b1000;
                band       <= 4'b1000;
                low_valid  <= 1'b0;
                high_valid <= 1'b0;
                measure    <= 1'b1;
                error_low  <= 1'b0;
                error_high <= 1'b0;
            end else if (abort) begin
                phase <= WAIT;
            end else begin
                case (phase)
                    WAIT: ;

                    // kept trials raise the lower bracket, rejected ones lower the upper
                    APPROXIMATE: if (window_done) begin
                        if (below) begin
                            low_band  <= band;
                            low_count <= count;
                            low_valid <= 1'b1;
                        end else begin
                            high_band  <= band;
                            high_count <= count;
                            high_valid <= 1'b1;
                        end
                        if (trial_bit != 4'b0001) begin
                            trial_bit <= trial_bit >> 1;
                            band      <= (below ? band : band & ~trial_bit) | (trial_bit >> 1);
                            measure   <= 1'b1;
                        end else if (!below && !low_valid) begin
                            phase   <= BOTTOM;
                            band    <= 4'd0;
                            measure <= 1'b1;
                        end else begin
                            phase <= CHOOSE;
                        end
                    end

                    // fifth window, only when band 0 was never counted
                    BOTTOM: if (window_done) begin
                        if (below) begin
                            low_band  <= 4'd0;
                            low_count <= count;
                            low_valid <= 1'b1;
                        end else begin
                            high_band  <= 4'd0;
                            high_count <= count;
                        end
                        phase <= CHOOSE;
                    end

                    // nearer bracket, a tie keeps the lower band
                    CHOOSE: begin
                        phase <= WAIT;
                        done  <= 1'b1;
                        if (low_valid && high_valid) begin
                            band <= (low_distance <= high_distance) ? low_band : high_band;
                        end else if (low_valid) begin
                            band       <= low_band;
                            error_high <= low_distance > reach;
                        end else begin
                            band      <= high_band;
                            error_low <= high_distance > reach;
                        end
                    end

                    default: phase <= WAIT;
                endcase
            end
        end
    end

endmodule
