// self-checking bench of the modulator: mean modulus, residue bookkeeping,
// requantizer error, thermometer code, high time and reset values
`timescale 1ps/1ps

module modulator_tb;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        pi_en = 1;
    logic [3:0]  nint;
    logic [19:0] alpha;
    logic [1:0]  mod;
    logic [3:0]  half;
    logic [15:0] therm;

    integer failures = 0;
    integer checks = 0;

    tonra_modulator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .hold  (1'b0),
        .pi_en (pi_en),
        .nint  (nint),
        .alpha (alpha),
        .mod   (mod),
        .half  (half),
        .therm (therm)
    );

    always #1000 clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // runs one word for count cycles after reset
    task automatic run_word(input real nfrac, input integer count);
        real    frac_part;
        real    residue;
        real    weight_error;
        real    worst_error;
        integer modulus_sum;
        integer weight;
        bit     thermometer_ok;
        nint = $rtoi(nfrac);
        alpha = $rtoi((nfrac - nint) * 1048576.0 + 0.5);
        frac_part = alpha / 1048576.0;
        rst_n = 0;
        @(negedge clk);
        check(mod === 2'd0 && therm === 16'd0, $sformatf("reset values at %f", nfrac));
        rst_n = 1;
        @(posedge clk);
        #10;
        modulus_sum = 0;
        worst_error = 0;
        thermometer_ok = 1;
        // edge k has residue acc[k]; the moduli of cycles k .. k+count-1 are read one edge ahead
        residue = dut.acc / 1048576.0;
        for (int k = 0; k < count; k++) begin
            weight = $countones(therm);
            thermometer_ok &= (therm == (16'hffff >> (16 - weight))) || weight == 0;
            weight_error = weight - 16.0 * (dut.acc / 1048576.0);
            if (weight_error < 0) weight_error = -weight_error;
            if (weight_error > worst_error) worst_error = weight_error;
            modulus_sum += 8 + mod;
            @(posedge clk);
            #10;
        end
        // the cycles' lengths add up to count words less the change of residue
        check(modulus_sum - count * (nint + frac_part) + (dut.acc / 1048576.0 - residue) < 1e-6
              && modulus_sum - count * (nint + frac_part) + (dut.acc / 1048576.0 - residue) > -1e-6,
              $sformatf("modulus sum %0d over %0d cycles at %f", modulus_sum, count, nfrac));
        if (pi_en)
            check(worst_error < 1.0, $sformatf("requantizer error %f LSB at %f", worst_error, nfrac));
        check(thermometer_ok, $sformatf("thermometer code at %f", nfrac));
        check(half == $rtoi(nfrac + 0.5), $sformatf("high time %0d at %f", half, nfrac));
    endtask

    initial begin
        nint = 8;
        alpha = 0;
        @(posedge clk);
        #10;
        check(mod === 2'd0 && therm === 16'd0, "outputs known in reset");
        run_word(8.0, 200);
        run_word(8.825, 500);
        run_word(8.5, 200);
        run_word(9.01, 500);
        run_word(9.6, 500);
        run_word(9.0, 100);
        // interpolator off: no weight at all
        pi_en = 0;
        run_word(8.825, 50);
        check(therm === 16'd0, "weights held at zero with the interpolator off");
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
