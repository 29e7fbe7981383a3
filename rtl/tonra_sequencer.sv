module tonra_sequencer #(
    parameter real GAIN_RATIO     = 1.16,
    parameter real CAL_DESIGN     = 14.45,
    parameter int  CAL_WINDOW     = 136,
    parameter int  LOCK_TOLERANCE = 2,
    parameter int  REACH_SHIFT    = 5,
    parameter int  COARSE_WINDOW  = 32,
    parameter int  COARSE_UP2     = 102,
    parameter int  COARSE_UP1     = 122,
    parameter int  COARSE_DOWN    = 145
) (
    input  logic        clk,
    input  logic        rst_n,

    // configuration
    input  logic        run,
    input  logic [23:0] nfrac,
    input  logic        nfrac_written,
    input  logic        band_override_enable,
    input  logic [3:0]  band_override,
    input  logic        gain_override_enable,
    input  logic [2:0]  gain_override,
    input  logic        coarse_override_enable,
    input  logic [1:0]  coarse_override,

    // counter and feedback monitor, the last two already synchronized
    input  logic [9:0]  count,
    input  logic        qp,
    input  logic [1:0]  rb,
    input  logic        phase,
    input  logic        outage,

    // analog controls
    output logic        en,
    output logic [14:0] bt,
    output logic [2:0]  gain,
    output logic [1:0]  psel,
    output logic        pre,
    output logic        cnt_en,
    output logic        hold,
    output logic [1:0]  coarse,

    // status
    output logic [18:0] status,
    output logic [9:0]  last_count,
    output logic [11:0] difference
);

    // step lengths and limits in reference cycles
    localparam int BIAS_CYCLES     = 25;
    localparam int OSC_WINDOW      = 16;
    localparam int OSC_MINIMUM     = 16;
    localparam int OSC_LIMIT       = 128;
    localparam int COARSE_LIMIT    = 63;
    localparam int BAND_SETTLE     = 8;
    localparam int BAND_WINDOW     = 64;
    localparam int BAND_LIMIT      = 511;
    localparam int CAL_SETTLE      = 24;
    localparam int CAL_LIMIT       = 511;
    localparam int RELEASE_CYCLES  = 16;
    localparam int LOCK_WINDOW     = 64;
    localparam int ACQUIRE_LIMIT   = 1023;
    localparam int ACQUIRE_RETRIES = 2;
    localparam int LOCK_LOSSES     = 4;
    localparam int LOCK_HELD       = 8191;
    localparam int RELOCK_LIMIT    = 511;
    localparam int READ_DELAY      = 3;

    typedef enum logic [3:0] {
        IDLE       = 4'd0,
        BIAS       = 4'd1,
        OSCILLATOR = 4'd2,
        BAND       = 4'd3,
        CALIBRATE  = 4'd4,
        RELEASE    = 4'd5,
        ACQUIRE    = 4'd6,
        LOCKED     = 4'd7,
        RELOCK     = 4'd8,
        FAULT      = 4'd9,
        COARSE     = 4'd10
    } state_t;

    typedef enum logic [1:0] {
        WINDOW_IDLE,
        WINDOW_SETTLE,
        WINDOW_COUNT,
        WINDOW_READ
    } window_phase_t;

    state_t        state;
    state_t        state_next;
    logic [9:0]    step_cycles;
    logic [1:0]    acquire_retries;
    logic [1:0]    lock_losses;
    logic [12:0]   held_cycles;
    logic          lock_held;
    logic          outage_last;
    logic          outage_event;

    window_phase_t window_phase;
    logic [7:0]    window_timer;
    logic [7:0]    window_length;
    logic          window_done;
    logic          window_start;
    logic [7:0]    window_settle;
    logic [7:0]    window_cycles;
    logic          window_abort;
    logic          last_qp;
    logic [1:0]    last_rb;

    logic          band_start;
    logic          band_measure;
    logic [3:0]    band_searched;
    logic          band_done;
    logic          band_error_low;
    logic          band_error_high;

    logic          calibration_start;
    logic          calibration_measure;
    logic [1:0]    calibration_psel;
    logic [2:0]    calibration_code;
    logic          calibration_done;
    logic          calibration_out_of_range;

    logic          coarse_done;
    logic [1:0]    coarse_rule;
    logic [1:0]    coarse_chosen;
    logic [1:0]    coarse_chosen_next;

    logic          lock_enable;
    logic          lock_clean;
    logic          lock_failed;

    logic          clear_flags;
    logic          set_timeout;
    logic          set_lock_loss;
    logic          flag_band_low;
    logic          flag_band_high;
    logic          flag_timeout;
    logic          flag_gain_range;
    logic          flag_lock_loss;

    logic [24:0]   target;
    logic [3:0]    band;
    logic          start_band;
    logic          parked;

    // 32 x NFRAC with 15 fraction bits is NFRAC's own word
    assign target = {1'b0, nfrac};

    // the ring check and the coarse window count band 8, whatever band search last held
    assign start_band   = state == COARSE || (!band_override_enable && (state == BIAS || state == OSCILLATOR));
    assign band         = start_band ? 4'd8 : band_override_enable ? band_override : band_searched;
    assign outage_event = outage != outage_last;
    assign lock_enable  = (state == ACQUIRE || state == LOCKED || state == RELOCK) && !window_abort;
    assign lock_held    = held_cycles == 13'(LOCK_HELD);

    tonra_band_search #(
        .REACH_SHIFT (REACH_SHIFT)
    ) band_search (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (band_start),
        .abort       (state != BAND),
        .target      (target),
        .window_done (window_done),
        .count       (last_count),
        .measure     (band_measure),
        .band        (band_searched),
        .done        (band_done),
        .error_low   (band_error_low),
        .error_high  (band_error_high)
    );

    tonra_gain_calibration #(
        .GAIN_RATIO (GAIN_RATIO),
        .CAL_DESIGN (CAL_DESIGN)
    ) gain_calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (calibration_start),
        .abort        (state != CALIBRATE),
        .nfrac        (nfrac),
        .window_done  (window_done),
        .count        (last_count),
        .qp           (last_qp),
        .rb           (last_rb),
        .measure      (calibration_measure),
        .psel         (calibration_psel),
        .code         (calibration_code),
        .difference   (difference),
        .done         (calibration_done),
        .out_of_range (calibration_out_of_range)
    );

    tonra_lock_detector #(
        .TOLERANCE (LOCK_TOLERANCE)
    ) lock_detector (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (lock_enable),
        .target      (target),
        .window_done (window_done),
        .count       (last_count),
        .phase       (phase),
        .clean       (lock_clean),
        .failed      (lock_failed)
    );

    // next step
    always_comb begin
        state_next        = state;
        band_start        = 1'b0;
        calibration_start = 1'b0;
        window_start      = 1'b0;
        window_settle     = '0;
        window_cycles     = 8'(LOCK_WINDOW);
        window_abort      = 1'b0;
        coarse_done       = 1'b0;
        clear_flags       = 1'b0;
        set_timeout       = 1'b0;
        set_lock_loss     = 1'b0;

        if (!run) begin
            state_next   = IDLE;
            window_abort = 1'b1;
        end else if (nfrac_written && state >= BAND && state <= FAULT) begin
            state_next   = BAND;
            window_abort = 1'b1;
            clear_flags  = 1'b1;
        end else if (outage_event && (state == BAND || state == CALIBRATE)) begin
            state_next   = BAND;
            window_abort = 1'b1;
        end else if (outage_event && state >= RELEASE && state <= RELOCK) begin
            state_next   = RELOCK;
            window_abort = 1'b1;
        end else if (outage_event && state == COARSE) begin
            window_abort = 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    state_next  = BIAS;
                    clear_flags = 1'b1;
                end

                BIAS: if (step_cycles == 10'(BIAS_CYCLES - 1)) begin
                    state_next    = OSCILLATOR;
                    window_start  = 1'b1;
                    window_cycles = 8'(OSC_WINDOW);
                end

                // the ring must count before band search starts
                OSCILLATOR: if (window_done) begin
                    if (last_count >= 10'(OSC_MINIMUM) && coarse_override_enable) begin
                        state_next = BAND;
                    end else if (last_count >= 10'(OSC_MINIMUM)) begin
                        state_next    = COARSE;
                        window_start  = 1'b1;
                        window_cycles = 8'(COARSE_WINDOW);
                    end else if (step_cycles >= 10'(OSC_LIMIT)) begin
                        state_next  = FAULT;
                        set_timeout = 1'b1;
                    end else begin
                        window_start  = 1'b1;
                        window_cycles = 8'(OSC_WINDOW);
                    end
                end

                // one window at band 8 and code 1, restarted after an outage
                COARSE: begin
                    window_cycles = 8'(COARSE_WINDOW);
                    if (window_done) begin
                        state_next  = BAND;
                        coarse_done = 1'b1;
                    end else if (coarse_override_enable) begin
                        state_next = BAND;
                    end else if (step_cycles == 10'(COARSE_LIMIT)) begin
                        state_next  = FAULT;
                        set_timeout = 1'b1;
                    end else begin
                        window_start = window_phase == WINDOW_IDLE;
                    end
                end

                BAND: begin
                    if (band_measure) begin
                        window_start  = 1'b1;
                        window_settle = 8'(BAND_SETTLE);
                        window_cycles = 8'(BAND_WINDOW);
                    end
                    if (band_done && (band_error_low || band_error_high))
                        state_next = FAULT;
                    else if (band_done)
                        state_next = CALIBRATE;
                    else if (band_override_enable)
                        state_next = CALIBRATE;
                    else if (step_cycles == 10'(BAND_LIMIT)) begin
                        state_next  = FAULT;
                        set_timeout = 1'b1;
                    end
                end

                CALIBRATE: begin
                    if (calibration_measure) begin
                        window_start  = 1'b1;
                        window_settle = 8'(CAL_SETTLE);
                        window_cycles = 8'(CAL_WINDOW);
                    end
                    if (calibration_done || gain_override_enable)
                        state_next = RELEASE;
                    else if (step_cycles == 10'(CAL_LIMIT)) begin
                        state_next  = FAULT;
                        set_timeout = 1'b1;
                    end
                end

                RELEASE: if (step_cycles == 10'(RELEASE_CYCLES - 1))
                    state_next = ACQUIRE;

                // lock windows run back to back
                ACQUIRE, RELOCK: begin
                    window_start = window_phase == WINDOW_IDLE;
                    if (lock_clean)
                        state_next = LOCKED;
                    else if (step_cycles == ((state == ACQUIRE) ? 10'(ACQUIRE_LIMIT) : 10'(RELOCK_LIMIT))) begin
                        set_timeout = 1'b1;
                        if (state == ACQUIRE && acquire_retries == 2'(ACQUIRE_RETRIES))
                            state_next = FAULT;
                        else
                            state_next = BAND;
                    end
                end

                // a lost lock keeps the loop running, only a missing reference presets it.
                // Under band override a loop railed within the count tolerance passes and
                // fails windows in turn, so repeated losses end acquisition as its limit does.
                LOCKED: begin
                    window_start = window_phase == WINDOW_IDLE;
                    if (lock_failed && band_override_enable && lock_losses == 2'(LOCK_LOSSES - 1)) begin
                        set_lock_loss = 1'b1;
                        if (acquire_retries == 2'(ACQUIRE_RETRIES))
                            state_next = FAULT;
                        else
                            state_next = BAND;
                    end else if (lock_failed) begin
                        state_next = ACQUIRE;
                    end
                end

                FAULT: ;

                default: state_next = IDLE;
            endcase
        end

        // every entry to band search starts it
        if (state_next == BAND && (state != BAND || window_abort)) begin
            band_start   = 1'b1;
            window_abort = 1'b1;
        end
        if (state_next == CALIBRATE && state != CALIBRATE)
            calibration_start = 1'b1;
    end

    // the thresholds are set for q = ceil(N_ck / 2), which reads half a count above a floor count
    always_comb begin
        if (last_count < 10'(COARSE_UP2))
            coarse_rule = 2'd3;
        else if (last_count < 10'(COARSE_UP1))
            coarse_rule = 2'd2;
        else if (last_count > 10'(COARSE_DOWN))
            coarse_rule = 2'd0;
        else
            coarse_rule = 2'd1;
    end

    // chosen again only on a start from idle
    always_comb begin
        coarse_chosen_next = coarse_chosen;
        if (state == IDLE && state_next == BIAS)
            coarse_chosen_next = 2'd1;
        else if (coarse_done)
            coarse_chosen_next = coarse_rule;
    end

    // sequencer registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            step_cycles     <= '0;
            acquire_retries <= '0;
            lock_losses     <= '0;
            held_cycles     <= '0;
            outage_last     <= 1'b0;
            flag_band_low   <= 1'b0;
            flag_band_high  <= 1'b0;
            flag_timeout    <= 1'b0;
            flag_gain_range <= 1'b0;
            flag_lock_loss  <= 1'b0;
            en              <= 1'b0;
            pre             <= 1'b1;
            hold            <= 1'b1;
            bt              <= '1;
            gain            <= 3'd3;
            coarse_chosen   <= 2'd1;
            coarse          <= 2'd1;
        end else begin
            state       <= state_next;
            outage_last <= outage;

            // a restart inside a step, such as a new word during band search, restarts its limit
            if (state_next != state || window_abort)
                step_cycles <= '0;
            else if (step_cycles != '1)
                step_cycles <= step_cycles + 10'd1;

            // only a lock held for LOCK_HELD cycles forgives earlier retries and losses
            if (state_next != LOCKED)
                held_cycles <= '0;
            else if (!lock_held)
                held_cycles <= held_cycles + 13'd1;

            if (lock_held || clear_flags)
                acquire_retries <= '0;
            else if ((state == ACQUIRE || state == LOCKED) && state_next == BAND)
                acquire_retries <= acquire_retries + 2'd1;

            if (lock_held || clear_flags || state_next == BAND)
                lock_losses <= '0;
            else if (state == LOCKED && state_next == ACQUIRE && band_override_enable)
                lock_losses <= lock_losses + 2'd1;

            coarse_chosen <= coarse_chosen_next;

            if (clear_flags) begin
                flag_band_low   <= 1'b0;
                flag_band_high  <= 1'b0;
                flag_timeout    <= 1'b0;
                flag_gain_range <= 1'b0;
                flag_lock_loss  <= 1'b0;
            end else begin
                if (band_done) begin
                    flag_band_low  <= band_error_low;
                    flag_band_high <= band_error_high;
                end
                if (calibration_done)
                    flag_gain_range <= calibration_out_of_range;
                if (set_timeout)
                    flag_timeout <= 1'b1;
                if (set_lock_loss)
                    flag_lock_loss <= 1'b1;
            end

            en   <= state_next != IDLE;
            pre  <= parked;
            hold <= parked;

            for (int k = 0; k < 15; k++)
                bt[k] <= 4'(k) >= band;
            gain   <= gain_override_enable ? gain_override : calibration_code;
            coarse <= coarse_override_enable ? coarse_override : coarse_chosen_next;
        end
    end

    assign parked = !(state_next == ACQUIRE || state_next == LOCKED || state_next == RELOCK);
    assign psel   = calibration_psel;

    // count window: settle, count with cnt_en high, read once the ripple counter is still
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_phase  <= WINDOW_IDLE;
            window_timer  <= '0;
            window_length <= '0;
            window_done   <= 1'b0;
            cnt_en        <= 1'b0;
            last_count    <= '0;
            last_qp       <= 1'b0;
            last_rb       <= '0;
        end else begin
            window_done <= 1'b0;
            if (window_abort) begin
                window_phase <= WINDOW_IDLE;
                cnt_en       <= 1'b0;
            end else if (window_start) begin
                window_length <= window_cycles;
                if (window_settle == '0) begin
                    window_phase <= WINDOW_COUNT;
                    window_timer <= window_cycles - 8'd1;
                    cnt_en       <= 1'b1;
                end else begin
                    window_phase <= WINDOW_SETTLE;
                    window_timer <= window_settle - 8'd1;
                end
            end else begin
                case (window_phase)
                    WINDOW_IDLE: ;
                    WINDOW_SETTLE: begin
                        if (window_timer == '0) begin
                            window_phase <= WINDOW_COUNT;
                            window_timer <= window_length - 8'd1;
                            cnt_en       <= 1'b1;
                        end else begin
                            window_timer <= window_timer - 8'd1;
                        end
                    end
                    WINDOW_COUNT: begin
                        if (window_timer == '0) begin
                            window_phase <= WINDOW_READ;
                            window_timer <= 8'(READ_DELAY - 1);
                            cnt_en       <= 1'b0;
                        end else begin
                            window_timer <= window_timer - 8'd1;
                        end
                    end
                    WINDOW_READ: begin
                        if (window_timer == '0) begin
                            window_phase <= WINDOW_IDLE;
                            window_done  <= 1'b1;
                            last_count   <= count;
                            last_qp      <= qp;
                            last_rb      <= rb;
                        end else begin
                            window_timer <= window_timer - 8'd1;
                        end
                    end
                endcase
            end
        end
    end

    assign status = {coarse, flag_lock_loss, state, flag_gain_range, flag_timeout, flag_band_high, flag_band_low,
                     gain, band, state == LOCKED};

endmodule
