module tonra_logic #(
    parameter real GAIN_RATIO     = 1.16,
    parameter real CAL_DESIGN     = 14.45,
    parameter int  CAL_WINDOW     = 136,
    parameter int  LOCK_TOLERANCE = 2,
    parameter int  REACH_SHIFT    = 5,
    parameter int  WATCHDOG_LIMIT = 6,
    parameter int  COARSE_WINDOW  = 32,
    parameter int  COARSE_UP2     = 102,
    parameter int  COARSE_UP1     = 122,
    parameter int  COARSE_DOWN    = 145
) (
    input  logic        refclk,
    input  logic        fbc,
    input  logic        rst_n,
    output logic        en,
    output logic [14:0] bt,
    output logic [1:0]  coarse,
    output logic [2:0]  gain,
    output logic [1:0]  psel,
    output logic        pre,
    output logic        track_hold,
    output logic        cnt_en,
    input  logic [9:0]  count,
    input  logic        qp,
    input  logic [1:0]  rb,
    output logic [1:0]  mod,
    output logic [3:0]  half,
    output logic [15:0] weight,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [23:0] reg_wdata,
    output logic [23:0] reg_rdata
);

    logic        reference_rst_n;
    logic        feedback_rst_n;

    logic [23:0] nfrac;
    logic        nfrac_written;
    logic        run;
    logic        band_override_enable;
    logic [3:0]  band_override;
    logic        gain_override_enable;
    logic [2:0]  gain_override;
    logic        coarse_override_enable;
    logic [1:0]  coarse_override;
    logic [18:0] status;
    logic [9:0]  last_count;
    logic [11:0] difference;

    logic        sequencer_pre;
    logic        sequencer_hold;
    logic        hold_request;
    logic [3:0]  modulator_nint;
    logic [19:0] modulator_alpha;
    logic        modulator_pi_en;

    logic [1:0]  reference_gray;
    logic        modulator_hold;
    logic        reference_missing;
    logic        outage;
    logic        outage_synchronized;
    logic        phase;
    logic        phase_synchronized;

    // reset: asserted at once, released on each domain's own clock
    tonra_synchronizer reference_reset (
        .clk   (refclk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (reference_rst_n)
    );

    tonra_synchronizer feedback_reset (
        .clk   (fbc),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (feedback_rst_n)
    );

    tonra_registers registers (
        .clk                    (refclk),
        .rst_n                  (reference_rst_n),
        .reg_write              (reg_write),
        .reg_addr               (reg_addr),
        .reg_wdata              (reg_wdata),
        .reg_rdata              (reg_rdata),
        .nfrac                  (nfrac),
        .nfrac_written          (nfrac_written),
        .run                    (run),
        .band_override_enable   (band_override_enable),
        .band_override          (band_override),
        .gain_override_enable   (gain_override_enable),
        .gain_override          (gain_override),
        .coarse_override_enable (coarse_override_enable),
        .coarse_override        (coarse_override),
        .status                 (status),
        .last_count             (last_count),
        .difference             (difference),
        .sequencer_hold         (sequencer_hold),
        .hold_request           (hold_request),
        .modulator_nint         (modulator_nint),
        .modulator_alpha        (modulator_alpha),
        .modulator_pi_en        (modulator_pi_en)
    );

    tonra_sequencer #(
        .GAIN_RATIO     (GAIN_RATIO),
        .CAL_DESIGN     (CAL_DESIGN),
        .CAL_WINDOW     (CAL_WINDOW),
        .LOCK_TOLERANCE (LOCK_TOLERANCE),
        .REACH_SHIFT    (REACH_SHIFT),
        .COARSE_WINDOW  (COARSE_WINDOW),
        .COARSE_UP2     (COARSE_UP2),
        .COARSE_UP1     (COARSE_UP1),
        .COARSE_DOWN    (COARSE_DOWN)
    ) sequencer (
        .clk                    (refclk),
        .rst_n                  (reference_rst_n),
        .run                    (run),
        .nfrac                  (nfrac),
        .nfrac_written          (nfrac_written),
        .band_override_enable   (band_override_enable),
        .band_override          (band_override),
        .gain_override_enable   (gain_override_enable),
        .gain_override          (gain_override),
        .coarse_override_enable (coarse_override_enable),
        .coarse_override        (coarse_override),
        .count                  (count),
        .qp                     (qp),
        .rb                     (rb),
        .phase                  (phase_synchronized),
        .outage                 (outage_synchronized),
        .en                     (en),
        .bt                     (bt),
        .gain                   (gain),
        .psel                   (psel),
        .pre                    (sequencer_pre),
        .cnt_en                 (cnt_en),
        .hold                   (sequencer_hold),
        .coarse                 (coarse),
        .status                 (status),
        .last_count             (last_count),
        .difference             (difference)
    );

    // reference edges cross as a Gray count, so a slow fbc still sees them change
    always_ff @(posedge refclk or negedge reference_rst_n) begin
        if (!reference_rst_n)
            reference_gray <= '0;
        else
            reference_gray <= {reference_gray[0], !reference_gray[1]};
    end

    tonra_feedback_monitor #(
        .WATCHDOG_LIMIT (WATCHDOG_LIMIT)
    ) feedback_monitor (
        .fbc               (fbc),
        .rst_n             (feedback_rst_n),
        .refclk            (refclk),
        .reference_gray    (reference_gray),
        .hold_request      (hold_request),
        .hold              (modulator_hold),
        .reference_missing (reference_missing),
        .outage            (outage),
        .phase             (phase)
    );

    tonra_synchronizer #(.WIDTH(2)) feedback_to_reference (
        .clk   (refclk),
        .rst_n (reference_rst_n),
        .d     ({outage, phase}),
        .q     ({outage_synchronized, phase_synchronized})
    );

    tonra_modulator modulator (
        .clk   (fbc),
        .rst_n (feedback_rst_n),
        .hold  (modulator_hold),
        .pi_en (modulator_pi_en),
        .nint  (modulator_nint),
        .alpha (modulator_alpha),
        .mod   (mod),
        .half  (half),
        .therm (weight)
    );

    // the feedback side presets on its own while the reference, and so refclk, is gone.
    // The tracking cell is not held then, because vctrl at vpre leaves its integrator with
    // no input and it keeps its correction.
    assign pre        = sequencer_pre || reference_missing;
    assign track_hold = sequencer_pre;

endmodule
