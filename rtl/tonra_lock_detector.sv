module tonra_lock_detector #(
    parameter int TOLERANCE = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [24:0] target,
    input  logic        window_done,
    input  logic [9:0]  count,
    input  logic        phase,
    output logic        clean,
    output logic        failed
);

    logic        phase_last;
    logic        slipped;
    logic [24:0] error;
    logic        in_tolerance;

    assign error        = ({count, 15'd0} > target) ? {count, 15'd0} - target : target - {count, 15'd0};
    assign in_tolerance = error <= 25'(TOLERANCE) << 15;

    // a slip anywhere since the last verdict spoils the next one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_last <= 1'b0;
            slipped    <= 1'b0;
            clean      <= 1'b0;
            failed     <= 1'b0;
        end else begin
            phase_last <= phase;
            clean      <= 1'b0;
            failed     <= 1'b0;
            if (!enable) begin
                slipped <= 1'b0;
            end else if (window_done) begin
                clean   <= in_tolerance && !slipped && phase == phase_last;
                failed  <= !(in_tolerance && !slipped && phase == phase_last);
                slipped <= 1'b0;
            end else if (phase != phase_last) begin
                slipped <= 1'b1;
            end
        end
    end

endmodule
