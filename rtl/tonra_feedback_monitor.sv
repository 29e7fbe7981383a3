module tonra_feedback_monitor #(
    parameter int WATCHDOG_LIMIT = 6
) (
    input  logic       fbc,
    input  logic       rst_n,
    input  logic       refclk,
    input  logic [1:0] reference_gray,
    input  logic       hold_request,
    output logic       hold,
    output logic       reference_missing,
    output logic       outage,
    output logic       phase
);

    logic [1:0] gray_synchronized;
    logic [1:0] gray_last;
    logic       hold_synchronized;
    logic       phase_first;
    logic [3:0] silent_cycles;
    logic       reference_edge;

    tonra_synchronizer #(.WIDTH(2)) gray_synchronizer (
        .clk   (fbc),
        .rst_n (rst_n),
        .d     (reference_gray),
        .q     (gray_synchronized)
    );

    tonra_synchronizer #(.WIDTH(1), .RESET_VALUE(1'b1)) hold_synchronizer (
        .clk   (fbc),
        .rst_n (rst_n),
        .d     (hold_request),
        .q     (hold_synchronized)
    );

    assign reference_edge = gray_synchronized != gray_last;
    assign hold           = hold_synchronized || reference_missing;

    // watchdog: the reference domain has no clock while the reference is gone
    always_ff @(posedge fbc or negedge rst_n) begin
        if (!rst_n) begin
            gray_last         <= '0;
            silent_cycles     <= '0;
            reference_missing <= 1'b0;
            outage            <= 1'b0;
        end else begin
            gray_last <= gray_synchronized;
            if (reference_edge) begin
                silent_cycles     <= '0;
                reference_missing <= 1'b0;
            end else if (silent_cycles != 4'(WATCHDOG_LIMIT)) begin
                silent_cycles <= silent_cycles + 4'd1;
            end else if (!reference_missing) begin
                reference_missing <= 1'b1;
                outage            <= !outage;
            end
        end
    end

    // phase test: refclk is sampled as data, high on every edge at quadrature
    always_ff @(posedge fbc or negedge rst_n) begin
        if (!rst_n) begin
            phase_first <= 1'b0;
            phase       <= 1'b0;
        end else begin
            phase_first <= refclk;
            phase       <= phase_first;
        end
    end

endmodule
