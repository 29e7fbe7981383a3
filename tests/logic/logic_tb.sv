`timescale 1ps/1ps

module logic_tb;

    localparam real GAIN_RATIO = 1.16;
    localparam real CAL_DESIGN = 14.45;
    localparam real CAL_TIME   = 272e-9;
    localparam real VPRE_STEP  = 0.099;
    localparam real WINDOW     = 0.13;

    logic        reference = 0;
    logic        reference_on = 1;
    logic        refclk;
    logic        fbc = 0;
    logic        rst_n = 0;
    logic        en;
    logic [14:0] bt;
    logic [1:0]  coarse;
    logic [2:0]  gain;
    logic [1:0]  psel;
    logic        pre;
    logic        track_hold;
    logic        cnt_en;
    logic [9:0]  count = 'x;
    logic        qp = 'x;
    logic [1:0]  rb = 'x;
    logic [1:0]  mod;
    logic [3:0]  half;
    logic [15:0] weight;
    logic        reg_write = 0;
    logic [3:0]  reg_addr = 0;
    logic [23:0] reg_wdata = 0;
    logic [23:0] reg_rdata;

    integer failures = 0;
    integer checks = 0;

    tonra_logic #(
        .GAIN_RATIO (GAIN_RATIO),
        .CAL_DESIGN (CAL_DESIGN)
    ) dut (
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
        .count      (count),
        .qp         (qp),
        .rb         (rb),
        .mod        (mod),
        .half       (half),
        .weight     (weight),
        .reg_write  (reg_write),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata)
    );

    // reference, gated to make an outage
    always #1000 reference = ~reference;
    assign refclk = reference && reference_on;

    // toy oscillator: geometric bands at vpre, linear negative gain, a loop that
    // either locks in quadrature or rails at the window's end
    real    band_base = 3.6e9;
    real    band_ratio = 1.036;
    real    kvco = 1.64e9;
    real    nfrac_value = 8.825;
    real    frequency_offset = 0;
    real    count_offset = 0;
    bit     late_feedback = 0;
    bit     oscillator_dead = 0;
    bit     fixed_counts = 0;
    real    fixed_count [0:15];
    bit     coarse_scaled = 0;
    real    coarse_scale [0:3] = '{0.80, 1.0, 1.18, 1.34};

    function automatic integer band_of(input logic [14:0] thermometer);
        return 15 - $countones(thermometer);
    endfunction

    function automatic real band_frequency(input integer band);
        if (fixed_counts)
            return fixed_count[band] / 64e-9;
        if (coarse_scaled)
            return band_base * band_ratio ** band * coarse_scale[coarse];
        return band_base * band_ratio ** band;
    endfunction

    function automatic real preset_frequency();
        real step;
        step = psel == 2'b01 ? VPRE_STEP : psel == 2'b10 ? -VPRE_STEP : 0.0;
        return band_frequency(band_of(bt)) - kvco * step;
    endfunction

    function automatic bit reachable();
        real error;
        error = nfrac_value * 500e6 - band_frequency(band_of(bt));
        if (error < 0) error = -error;
        return error <= kvco * WINDOW;
    endfunction

    function automatic real oscillator_frequency();
        real target;
        real base;
        if (oscillator_dead || !en)
            return 0.0;
        if (pre)
            return preset_frequency();
        target = nfrac_value * 500e6;
        base = band_frequency(band_of(bt));
        if (reachable())
            return target + frequency_offset;
        return target > base ? base + kvco * WINDOW : base - kvco * WINDOW;
    endfunction

    function automatic bit in_lock();
        return en && !pre && !oscillator_dead && reachable() && frequency_offset == 0;
    endfunction

    // fcnt: ck and ckb edges while cnt_en is high, valid from 2 to 20 ns after it falls.
    // Every window starts on a ck edge, so q is the rounded half count, except the
    // calibration windows, which start at a phase of their own so that qp and rb take
    // every value.
    realtime count_start;
    realtime count_length;
    real     count_frequency;
    bit      frequency_moved = 0;
    integer  count_serial = 0;
    integer  calibration_serial = 0;
    integer  half_periods_up = 0;
    integer  half_periods_down = 0;
    bit [2:0] ckb_leads_seen = '0;

    always @(posedge cnt_en) begin
        count_start = $realtime;
        count_frequency = oscillator_frequency();
        count = 'x;
        qp = 'x;
        rb = 'x;
    end

    always @(bt or psel or pre)
        if (cnt_en && oscillator_frequency() != count_frequency && pre)
            frequency_moved = 1;

    always @(negedge cnt_en) begin
        integer serial;
        real    start;
        real    cycles;
        integer ck_edges;
        integer ckb_edges;
        count_serial++;
        serial = count_serial;
        count_length = $realtime - count_start;
        start = 0.0;
        if (psel != 2'b00) begin
            calibration_serial++;
            start = 0.382 * calibration_serial - $floor(0.382 * calibration_serial);
        end
        cycles = count_frequency * count_length * 1e-12 + (pre ? 0.0 : 2.0 * count_offset);
        ck_edges = $rtoi($floor(start + cycles));
        ckb_edges = $rtoi($floor(start + cycles - 0.5) - $floor(start - 0.5));
        if (psel == 2'b01)
            half_periods_up = ck_edges + ckb_edges;
        if (psel == 2'b10)
            half_periods_down = ck_edges + ckb_edges;
        if (psel != 2'b00)
            ckb_leads_seen[ckb_edges - ck_edges + 1] = 1'b1;
        count = 'x;
        qp = 'x;
        rb = 'x;
        #2000;
        if (serial == count_serial) begin
            count = 10'((ck_edges + 1) / 2);
            qp = 1'(ck_edges % 2);
            rb = {1'(((ckb_edges + 1) / 2) % 2), 1'(ckb_edges % 2)};
        end
        #18000;
        if (serial == count_serial) begin
            count = 'x;
            qp = 'x;
            rb = 'x;
        end
    end

    // fbc: quadrature to the reference when locked, else free at f / NFRAC
    real fbc_half_period;
    initial begin
        forever begin
            if (in_lock()) begin
                @(posedge reference);
                #(late_feedback ? 1200 : 500) fbc = 1;
                #700 fbc = 0;
            end else begin
                fbc_half_period = oscillator_frequency() > 1e8 ? 0.5e12 * nfrac_value / oscillator_frequency() : 5000.0;
                #(fbc_half_period) fbc = ~fbc;
            end
        end
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [23:0] data);
        @(negedge reference);
        reg_write = 1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge reference);
        reg_write = 0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [23:0] data);
        @(negedge reference);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    function automatic logic [23:0] nfrac_word(input real value);
        integer whole;
        whole = $rtoi(value);
        return {4'(whole), 20'($rtoi((value - whole) * 1048576.0 + 0.5))};
    endfunction

    task automatic set_nfrac(input real value);
        nfrac_value = value;
        write_register(4'd0, nfrac_word(value));
    endtask

    function automatic logic [3:0] state();
        return dut.status[15:12];
    endfunction

    // waits for a state, up to limit reference cycles
    task automatic wait_state(input logic [3:0] wanted, input integer limit, output integer cycles);
        cycles = 0;
        while (state() != wanted && cycles < limit) begin
            @(posedge reference);
            cycles++;
        end
    endtask

    function automatic integer nearest_band(input real value);
        real    target;
        real    distance;
        real    best;
        integer band;
        target = 32.0 * value;
        best = 1e9;
        band = 0;
        for (int b = 0; b < 16; b++) begin
            distance = band_frequency(b) * 64e-9 - target;
            if (distance < 0) distance = -distance;
            if (distance < best - 1e-9) begin
                best = distance;
                band = b;
            end
        end
        return band;
    endfunction

    // the rule on the toy counter's own rounded counts: nearer bracket, tie low,
    // and an end band more than target/32 away is an error
    task automatic expected_band(input logic [23:0] word, output integer band, output bit low, output bit high);
        longint target;
        longint reach;
        longint counts [16];
        integer lower;
        target = longint'(word);
        reach = target >> 5;
        lower = -1;
        for (int b = 0; b < 16; b++) begin
            counts[b] = longint'($rtoi(band_frequency(b) * 64e-9 + 0.5)) << 15;
            if (counts[b] < target)
                lower = b;
        end
        low = 0;
        high = 0;
        if (lower < 0) begin
            band = 0;
            low = counts[0] - target > reach;
        end else if (lower == 15) begin
            band = 15;
            high = target - counts[15] > reach;
        end else begin
            band = (target - counts[lower] <= counts[lower + 1] - target) ? lower : lower + 1;
        end
    endtask

    // band search alone, with calibration skipped by the gain override
    task automatic band_sweep(input real base);
        integer      band;
        integer      cycles;
        integer      misses;
        integer      errors;
        bit          low;
        bit          high;
        logic [23:0] word;
        band_base = base;
        misses = 0;
        errors = 0;
        for (int k = 0; k <= 40; k++) begin
            nfrac_value = 8.0 + 0.04 * k;
            word = nfrac_word(nfrac_value);
            write_register(4'd1, 24'h000002);
            write_register(4'd0, word);
            write_register(4'd1, 24'h000083);
            cycles = 0;
            while (state() != 4'd5 && state() != 4'd9 && cycles < 1000) begin
                @(posedge reference);
                cycles++;
            end
            expected_band(word, band, low, high);
            errors += low || high;
            if (band_of(bt) != band || dut.status[8] != low || dut.status[9] != high
                || (state() == 4'd9) != (low || high)) begin
                misses++;
                $display("band sweep at %f GHz: NFRAC %f gave band %0d flags %b, expected %0d %b%b",
                         base / 1e9, nfrac_value, band_of(bt), dut.status[9:8], band, high, low);
            end
        end
        check(misses == 0, $sformatf("band sweep with band 0 at %f GHz", base / 1e9));
        $display("band sweep with band 0 at %.2f GHz: 41 words, %0d end-band errors", base / 1e9, errors);
        band_base = 3.6e9;
    endtask

    // a difference of 2048 or more is a negative one and counts as zero
    function automatic integer expected_code(input real difference, input real value);
        real ideal;
        if (difference <= 0.0 || difference >= 2048.0)
            return 8;
        ideal = 3.0 + $ln(CAL_DESIGN * value / difference) / $ln(GAIN_RATIO);
        return $rtoi($floor(ideal + 0.5));
    endfunction

    function automatic integer clamped(input integer code);
        return code < 0 ? 0 : code > 7 ? 7 : code;
    endfunction

    task automatic restart();
        write_register(4'd1, 24'h000002);
        repeat (4) @(posedge reference);
        write_register(4'd1, 24'h000003);
    endtask

    // cold start to lock: band, gain code and time
    task automatic cold_start(input real value, input string name);
        integer      cycles;
        integer      released;
        integer      difference;
        integer      wanted;
        real         exact;
        logic [23:0] data;
        frequency_moved = 0;
        nfrac_value = value;
        write_register(4'd1, 24'h000002);
        write_register(4'd0, nfrac_word(value));
        write_register(4'd1, 24'h000003);
        wait_state(4'd6, 1000, released);
        check(released <= 830, $sformatf("%s: loop released after %0d cycles", name, released));
        check(band_of(bt) == nearest_band(value),
              $sformatf("%s: band %0d, nearest %0d", name, band_of(bt), nearest_band(value)));
        read_register(4'd3, data);
        check(!$isunknown(data), $sformatf("%s: count read while valid", name));
        // half periods: twice the step of 2 dV in frequency over the 272 ns window
        difference = data[21:10];
        exact = 4.0 * kvco * VPRE_STEP * CAL_TIME;
        check(difference == half_periods_down - half_periods_up && difference > exact - 2.0 && difference < exact + 2.0,
              $sformatf("%s: calibration difference %0d, toy counter %0d, exact %.2f", name, difference,
                        half_periods_down - half_periods_up, exact));
        wanted = expected_code(difference, value);
        check(gain == clamped(wanted), $sformatf("%s: gain code %0d, wanted %0d", name, gain, wanted));
        check(clamped(wanted) == clamped(expected_code(exact, value)),
              $sformatf("%s: gain code %0d, %0d from the exact difference", name, gain, expected_code(exact, value)));
        check(dut.status[11] == (wanted < 0 || wanted > 7), $sformatf("%s: calibration range flag", name));
        wait_state(4'd7, 400, cycles);
        check(state() == 4'd7 && dut.status[0], $sformatf("%s: locked %0d cycles after release", name, cycles));
        check(!frequency_moved, $sformatf("%s: no band or step change while counting", name));
        $display("%s: band %0d, difference %0d, gain %0d, released at %0d cycles, locked %0d later",
                 name, band_of(bt), difference, gain, released, cycles);
    endtask

    // band 0 placed so that the coarse window, at band 8 and code 1, counts the given value
    function automatic real base_for_count(input real value);
        return value / 32e-9 / band_ratio ** 8;
    endfunction

    // a start from idle to the end of the coarse window: reference cycles of its count,
    // windows ended, and whether the code stayed 1 throughout
    task automatic coarse_start(input real value, output integer high, output integer windows, output bit held);
        integer cycles;
        integer serial;
        band_base = base_for_count(value);
        restart();
        wait_state(4'd10, 200, cycles);
        serial = count_serial;
        held = 1;
        cycles = 0;
        while (state() == 4'd10 && cycles < 200) begin
            @(posedge reference);
            if (state() == 4'd10)
                held &= coarse == 2'd1;
            cycles++;
        end
        windows = count_serial - serial;
        high = $rtoi(count_length / 2000.0 + 0.5);
    endtask

    task automatic coarse_bin(input integer value, input logic [1:0] expected);
        integer      high;
        integer      windows;
        bit          held;
        logic [23:0] status_word;
        logic [23:0] count_word;
        coarse_start(value + 0.2, high, windows, held);
        read_register(4'd2, status_word);
        read_register(4'd3, count_word);
        check(status_word[15:12] == 4'd3 && coarse == expected && status_word[18:17] == expected
              && count_word[9:0] == 10'(value) && high == 32 && windows == 1 && held,
              $sformatf("coarse count %0d: code %0d, STATUS code %0d, count %0d, %0d cycles in %0d windows, held %b, expected code %0d",
                        value, coarse, status_word[18:17], count_word[9:0], high, windows, held, expected));
    endtask

    integer      cycles;
    integer      band_before;
    integer      gain_before;
    logic [23:0] data;
    bit          preset_seen;
    bit          hold_seen;
    integer      locks;
    bit          searched;
    bit          weight_held;
    logic [15:0] weight_before;
    integer      modulus_sum;

    initial begin
        for (int b = 0; b < 16; b++)
            fixed_count[b] = 0;

        // reset values
        repeat (3) @(posedge reference);
        check(en === 1'b0 && pre === 1'b1 && track_hold === 1'b1 && cnt_en === 1'b0, "controls in reset");
        rst_n = 1;
        read_register(4'd0, data);
        check(data === 24'h8d3333, $sformatf("NFRAC reset value %h", data));
        read_register(4'd1, data);
        check(data === 24'h000002, $sformatf("CONTROL reset value %h", data));
        read_register(4'd2, data);
        check(data === ((24'd1 << 17) | (24'd3 << 5) | (24'd8 << 1)), $sformatf("STATUS reset value %h", data));
        read_register(4'd3, data);
        check(data === 24'h0, "COUNT reset value");
        read_register(4'd7, data);
        check(data === 24'h0, "unused address reads zero");

        // writes and read-only registers
        write_register(4'd0, 24'h912345);
        read_register(4'd0, data);
        check(data === 24'h912345, "NFRAC written");
        write_register(4'd1, 24'h7ff7fe);
        read_register(4'd1, data);
        check(data === 24'h0037fe, "CONTROL keeps bits 13 to 0");
        write_register(4'd2, 24'hffffff);
        write_register(4'd3, 24'hffffff);
        read_register(4'd2, data);
        check(data[15:12] === 4'd0 && en === 1'b0, "STATUS read only, idle without run");
        write_register(4'd1, 24'h000002);
        repeat (40) @(posedge reference);
        check(en === 1'b0 && state() == 4'd0, "idle until run");
        check(dut.modulator_nint === 4'd9 && dut.modulator_alpha === 20'h12345, "modulator copy follows NFRAC");

        // cold starts across the bands
        cold_start(8.825, "8.825");
        cold_start(8.0, "8.0");
        cold_start(9.6, "9.6");
        cold_start(9.24, "9.24");

        // bracket [0, 1] needs the fifth window, and band 0 just above the target is kept
        band_base = 3.95e9;
        cold_start(8.0, "8.0 between bands 0 and 1");
        check(!dut.status[8], "no flag between bands 0 and 1");
        band_base = 4.05e9;
        cold_start(8.0, "8.0 just below band 0");
        check(!dut.status[8], "no flag just below band 0");
        band_base = 3.6e9;

        // every boundary across the words, and words beyond either end band
        band_sweep(2.6e9);
        band_sweep(2.95e9);
        band_sweep(3.6e9);
        band_sweep(4.4e9);

        // gain codes from the oscillator's gain; at 1.07 GHz/V the difference is about 115,
        // and the wanted code 3.68 lies 0.18 from its boundary
        kvco = 1.0e9;
        cold_start(8.825, "kvco 1.0 GHz/V");
        kvco = 1.07e9;
        cold_start(8.825, "kvco 1.07 GHz/V");
        kvco = 3.3e9;
        cold_start(8.825, "kvco 3.3 GHz/V");
        kvco = 0.5e9;
        cold_start(8.825, "kvco 0.5 GHz/V");

        // a ring that speeds up at the higher step gives a negative difference
        kvco = -0.3e9;
        write_register(4'd1, 24'h000002);
        write_register(4'd1, 24'h000003);
        wait_state(4'd5, 1000, cycles);
        read_register(4'd3, data);
        check(state() == 4'd5 && data[21] && data[21:10] == 12'(half_periods_down - half_periods_up)
              && gain == 3'd7 && dut.status[11],
              $sformatf("negative difference %0d: state %0d, gain %0d, flag %b", 12'(half_periods_down - half_periods_up),
                        state(), gain, dut.status[11]));
        $display("kvco -0.3 GHz/V: difference %0d (%0d in 12 bits), gain %0d, flag %b", half_periods_down - half_periods_up,
                 data[21:10], gain, dut.status[11]);
        kvco = 1.64e9;
        check(ckb_leads_seen == 3'b111, $sformatf("calibration windows with ckb edges one behind, even and one ahead: %b",
                                                  ckb_leads_seen));

        // equal distances keep the lower band
        fixed_counts = 1;
        for (int b = 0; b < 16; b++)
            fixed_count[b] = 200.0 + 10.0 * b;
        nfrac_value = 8.90625;
        write_register(4'd1, 24'h000002);
        write_register(4'd0, nfrac_word(8.90625));
        write_register(4'd1, 24'h000003);
        wait_state(4'd4, 1000, cycles);
        check(band_of(bt) == 8, $sformatf("count tie keeps the lower band, got %0d", band_of(bt)));
        fixed_counts = 0;

        // targets beyond the end bands
        band_base = 4.3e9;
        nfrac_value = 8.0;
        write_register(4'd1, 24'h000002);
        write_register(4'd0, nfrac_word(8.0));
        write_register(4'd1, 24'h000003);
        wait_state(4'd9, 2000, cycles);
        check(state() == 4'd9 && dut.status[8] && !dut.status[9] && band_of(bt) == 0,
              $sformatf("target below band 0 flagged, state %0d", state()));
        repeat (2000) @(posedge reference);
        check(state() == 4'd9 && !dut.status[0] && pre, "no lock after a band error");
        band_base = 2.5e9;
        nfrac_value = 9.6;
        write_register(4'd0, nfrac_word(9.6));
        repeat (4) @(posedge reference);
        wait_state(4'd9, 2000, cycles);
        check(state() == 4'd9 && dut.status[9] && !dut.status[8] && band_of(bt) == 15,
              $sformatf("target above band 15 flagged, state %0d", state()));

        // just inside band 15's reach: no flag
        band_base = 2.75e9;
        nfrac_value = 9.5;
        write_register(4'd0, nfrac_word(9.5));
        wait_state(4'd7, 2000, cycles);
        check(state() == 4'd7 && !dut.status[9] && band_of(bt) == 15, "target just above band 15 locks");
        band_base = 3.6e9;

        // lock and relock
        cold_start(8.825, "before outage");
        band_before = band_of(bt);
        gain_before = gain;
        preset_seen = 0;
        searched = 0;
        weight_held = 1;
        @(negedge reference);
        reference_on = 0;
        cycles = 0;
        while (!pre && cycles < 20) begin
            @(posedge reference);
            cycles++;
        end
        check(pre, $sformatf("preset %0d cycles into the outage", cycles));
        weight_before = weight;
        hold_seen = track_hold;
        while (cycles < 20) begin
            @(posedge reference);
            weight_held &= weight == weight_before;
            hold_seen |= track_hold;
            cycles++;
        end
        reference_on = 1;
        check(weight_held, "modulator held while the reference is missing");
        repeat (8) @(posedge reference);
        check(!pre, "loop released once the reference returns");
        cycles = 0;
        while (state() != 4'd7 && cycles < 400) begin
            @(posedge reference);
            searched |= state() == 4'd3;
            hold_seen |= track_hold;
            cycles++;
        end
        check(!hold_seen, "tracking hold low through the outage and relock");
        check(state() == 4'd7 && !searched && band_of(bt) == band_before && gain == gain_before,
              $sformatf("relock with band and gain kept, %0d cycles", cycles));

        // a lost lock keeps the loop running
        frequency_offset = 50e6;
        preset_seen = 0;
        cycles = 0;
        while (state() == 4'd7 && cycles < 200) begin
            @(posedge reference);
            cycles++;
        end
        repeat (20) begin
            @(posedge reference);
            preset_seen |= pre;
        end
        check(state() == 4'd6 && !preset_seen, "count out of tolerance drops lock without a preset");
        frequency_offset = 0;
        wait_state(4'd7, 300, cycles);
        check(state() == 4'd7, "lock regained after a clean window");

        // count tolerance in both directions, and the phase test alone
        count_offset = 1.5;
        cycles = 0;
        while (state() == 4'd7 && cycles < 210) begin
            @(posedge reference);
            cycles++;
        end
        check(state() == 4'd7, "lock held 1.6 counts high");
        count_offset = 2.6;
        wait_state(4'd6, 210, cycles);
        check(state() == 4'd6 && !pre, "lock dropped 2.6 counts high");
        count_offset = 0;
        wait_state(4'd7, 300, cycles);
        count_offset = -1.6;
        cycles = 0;
        while (state() == 4'd7 && cycles < 210) begin
            @(posedge reference);
            cycles++;
        end
        check(state() == 4'd7, "lock held 1.6 counts low");
        count_offset = -2.6;
        wait_state(4'd6, 210, cycles);
        check(state() == 4'd6 && !pre, "lock dropped 2.6 counts low");
        count_offset = 0;
        wait_state(4'd7, 300, cycles);
        late_feedback = 1;
        repeat (10) @(posedge reference);
        late_feedback = 0;
        wait_state(4'd6, 210, cycles);
        check(state() == 4'd6 && !pre, "lock dropped on a slip with the count right");
        wait_state(4'd7, 300, cycles);
        check(state() == 4'd7, "lock regained after the slip");

        // a new word searches again
        searched = 0;
        nfrac_value = 9.3;
        write_register(4'd0, nfrac_word(9.3));
        repeat (4) @(posedge reference);
        cycles = 0;
        while (state() != 4'd7 && cycles < 1500) begin
            @(posedge reference);
            searched |= state() == 4'd3;
            cycles++;
        end
        check(searched && state() == 4'd7 && band_of(bt) == nearest_band(9.3),
              $sformatf("NFRAC write restarts band search: searched %0d, state %0d, band %0d", searched, state(), band_of(bt)));

        // the modulator runs the new word after its hold
        modulus_sum = 0;
        repeat (1000) begin
            @(negedge fbc);
            modulus_sum += 8 + mod;
        end
        check(modulus_sum >= 9299 && modulus_sum <= 9301 && half == 4'd9,
              $sformatf("mean modulus over 1000 cycles %0d at 9.3", modulus_sum));

        // a new word late in band search restarts the search and its limit
        write_register(4'd1, 24'h000002);
        write_register(4'd1, 24'h000003);
        wait_state(4'd3, 200, cycles);
        repeat (300) @(posedge reference);
        nfrac_value = 8.825;
        write_register(4'd0, nfrac_word(8.825));
        wait_state(4'd4, 600, cycles);
        check(state() == 4'd4 && !dut.status[10] && band_of(bt) == nearest_band(8.825),
              $sformatf("search restarted late reaches calibration, state %0d", state()));

        // overrides
        write_register(4'd1, 24'h000002);
        write_register(4'd1, 24'h000003 | (24'd1 << 2) | (24'd9 << 3) | (24'd1 << 7) | (24'd6 << 8) | (24'd1 << 11) | (24'd1 << 12));
        wait_state(4'd6, 600, cycles);
        check(band_of(bt) == 9 && gain == 6 && coarse == 2'd1 && cycles < 100,
              "band, gain and coarse overrides skip search, calibration and the coarse window");

        // railed within the count tolerance under band override: lock comes and goes until
        // the fourth loss of each attempt, and the third attempt ends in a fault
        write_register(4'd1, 24'h000002);
        frequency_offset = 15e6;
        write_register(4'd1, 24'h000087 | (24'(nearest_band(8.825)) << 3) | (24'd3 << 8));
        locks = 0;
        cycles = 0;
        while (state() != 4'd9 && cycles < 9000) begin
            @(posedge reference);
            locks += state() == 4'd7 && dut.sequencer.state_next != 4'd7;
            cycles++;
        end
        check(state() == 4'd9 && dut.status[16] && !dut.status[10] && locks == 12,
              $sformatf("railed loop under band override: state %0d, %0d lock losses, flags %b",
                        state(), locks, {dut.status[16], dut.status[10]}));
        read_register(4'd2, data);
        check(data[16] === 1'b1, "lock-loss flag on STATUS[16]");
        frequency_offset = 0;
        write_register(4'd1, 24'h000002);
        write_register(4'd1, 24'h000003);
        repeat (4) @(posedge reference);
        check(!dut.status[16], "lock-loss flag cleared by a new run");

        // no lock at all: two retries, then a fault
        write_register(4'd1, 24'h000002);
        frequency_offset = 50e6;
        write_register(4'd1, 24'h000003);
        wait_state(4'd9, 9000, cycles);
        check(state() == 4'd9 && dut.status[10], "acquisition time-outs end in a fault");
        frequency_offset = 0;

        // a dead oscillator
        write_register(4'd1, 24'h000002);
        oscillator_dead = 1;
        write_register(4'd1, 24'h000003);
        wait_state(4'd9, 400, cycles);
        check(state() == 4'd9 && dut.status[10], "oscillator time-out");
        oscillator_dead = 0;

        // coarse code from the count of one 32-cycle window, both sides of every threshold
        coarse_scaled = 1;
        coarse_bin(92, 2'd3);
        coarse_bin(101, 2'd3);
        coarse_bin(102, 2'd2);
        coarse_bin(112, 2'd2);
        coarse_bin(121, 2'd2);
        coarse_bin(122, 2'd1);
        coarse_bin(132, 2'd1);
        coarse_bin(145, 2'd1);
        coarse_bin(146, 2'd0);
        coarse_bin(160, 2'd0);

        // a slow ring locks at code 3, and a new word keeps the code
        band_base = base_for_count(100.2);
        cold_start(8.825, "slow ring at coarse code 3");
        check(coarse == 2'd3, $sformatf("slow ring locked at coarse code %0d", coarse));
        searched = 0;
        hold_seen = 0;
        nfrac_value = 9.3;
        write_register(4'd0, nfrac_word(9.3));
        cycles = 0;
        while ((state() != 4'd7 || !searched) && cycles < 1500) begin
            @(posedge reference);
            searched |= state() == 4'd3;
            hold_seen |= state() == 4'd10 || coarse != 2'd3;
            cycles++;
        end
        check(searched && state() == 4'd7 && !hold_seen && band_of(bt) == nearest_band(9.3),
              $sformatf("new word at coarse code 3: state %0d, code %0d, band %0d", state(), coarse, band_of(bt)));

        // an outage in the window restarts it
        begin
            integer high;
            integer windows;
            bit     held;
            band_base = base_for_count(141.2);
            restart();
            wait_state(4'd10, 200, cycles);
            repeat (10) @(posedge reference);
            @(negedge reference);
            reference_on = 0;
            repeat (20) @(posedge reference);
            reference_on = 1;
            cycles = 0;
            windows = count_serial;
            while (state() == 4'd10 && cycles < 200) begin
                @(posedge reference);
                cycles++;
            end
            windows = count_serial - windows;
            read_register(4'd3, data);
            check(state() == 4'd3 && coarse == 2'd1 && data[9:0] == 10'd141 && windows == 2,
                  $sformatf("outage in the coarse window: state %0d, code %0d, count %0d, %0d windows",
                            state(), coarse, data[9:0], windows));
        end

        // the override acts at once and skips the window
        write_register(4'd1, 24'h000002 | (24'd1 << 11) | (24'd0 << 12));
        repeat (2) @(posedge reference);
        check(coarse == 2'd0, "coarse override acts in idle");
        write_register(4'd1, 24'h000003 | (24'd1 << 11) | (24'd2 << 12));
        repeat (2) @(posedge reference);
        searched = 0;
        hold_seen = 0;
        cycles = 0;
        while (state() != 4'd3 && cycles < 200) begin
            @(posedge reference);
            searched |= state() == 4'd10;
            hold_seen |= coarse != 2'd2;
            cycles++;
        end
        read_register(4'd2, data);
        check(state() == 4'd3 && !searched && !hold_seen && data[18:17] == 2'd2,
              $sformatf("coarse override: state %0d, window seen %b, code %0d", state(), searched, data[18:17]));

        // a window that never ends is a time-out
        write_register(4'd1, 24'h000002);
        write_register(4'd1, 24'h000003);
        wait_state(4'd10, 200, cycles);
        force dut.sequencer.window_done = 1'b0;
        wait_state(4'd9, 100, cycles);
        release dut.sequencer.window_done;
        check(state() == 4'd9 && dut.status[10] && cycles < 70, $sformatf("coarse window time-out after %0d cycles", cycles));
        coarse_scaled = 0;
        band_base = 3.6e9;

        // run low goes back to idle
        write_register(4'd1, 24'h000002);
        repeat (2) @(posedge reference);
        check(state() == 4'd0 && !en && pre && psel == 2'b00 && !cnt_en, "idle after run is cleared");

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #500_000_000;
        $display("FAIL bench did not finish");
        $display("%0d passed, %0d failed", checks - failures, failures + 1);
        $finish;
    end

endmodule
