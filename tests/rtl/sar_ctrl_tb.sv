// Controller test with an ideal comparator
`timescale 1ns / 1ps

module sar_ctrl_tb #(
    parameter int WAKE_HOLD = 1
);

    localparam real PERIOD = 1000.0 / 1.2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic [2:0] rate = 3'd0;
    logic       cmp = 1'b0;
    logic       top_en, top_en_b, bp_en, bp_en_b, drv_en, drv_en_b;
    logic [8:0] drv_p, drv_n, dout;
    logic       cmp_clk, vcm_pd, vcm_pd_b, valid;

    sar_ctrl dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // Model the analog core
    // The input is in LSB, and the comparator keeps a trial code D while
    // the held input lies above D - 255.5.
    real input_lsb = 0.0;
    real held_lsb = 0.0;
    int  samples_since_wake = 0;
    int  passed = 0;
    int  failed = 0;
    real bp_close_time = 0.0;

    always @(negedge top_en) begin
        held_lsb = input_lsb;
        samples_since_wake++;
    end

    always @(posedge bp_en)
        bp_close_time = $realtime;

    always @(posedge vcm_pd)
        samples_since_wake = 0;

    always @(posedge cmp_clk) begin
        if (!drv_en)
            report(0, "comparator clocked while the drivers are released");
        if (drv_p !== ~drv_n)
            report(0, "driver codes of the two sides are not complements");
        cmp <= held_lsb > $itor(~drv_p) - 255.5;
    end

    function automatic int ideal_code(real x);
        real shifted = x + 255.5;
        if (shifted < 0.0) return 0;
        if (shifted >= 511.0) return 511;
        return $rtoi(shifted);
    endfunction

    task automatic report(bit ok, string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Check every result
    always @(posedge clk) begin
        #1;
        if (valid) begin
            report(samples_since_wake > 0, "VALID with no sampling instant since power-down or reset");
            report(dout == ideal_code(held_lsb),
                   $sformatf("DOUT %0d for %0.2f LSB, expected %0d", dout, held_lsb, ideal_code(held_lsb)));
        end
    end

    task automatic wait_valid(output bit seen);
        seen = 0;
        repeat (40) begin
            @(posedge clk);
            #1;
            if (valid) begin
                seen = 1;
                return;
            end
        end
    endtask

    task automatic convert(real x);
        bit seen;
        input_lsb = x;
        @(negedge top_en);
        wait_valid(seen);
        report(seen, $sformatf("no VALID after sampling %0.2f LSB", x));
    endtask

    task automatic check_no_unknowns(string when);
        logic [36:0] outputs;
        outputs = {top_en, top_en_b, bp_en, bp_en_b, drv_en, drv_en_b, drv_p, drv_n,
                   cmp_clk, vcm_pd, vcm_pd_b, dout, valid};
        report((^outputs) !== 1'bx, $sformatf("unknown output %s: %b", when, outputs));
    endtask

    // Count sampling cycles after a wake-up
    task automatic check_wake(string what);
        real sampled;
        real expected = WAKE_HOLD + 2;
        @(negedge top_en);
        sampled = $realtime - bp_close_time;
        report(sampled > (expected - 0.1) * PERIOD && sampled < (expected + 0.1) * PERIOD,
               $sformatf("%s: bottom plates tracked %0.2f cycles before the sampling instant, expected %0.0f",
                         what, sampled / PERIOD, expected));
    endtask

    int codes[$] = '{0, 511, 1, 510, 255, 256, 341, 170, 85, 426, 2, 509, 128, 383};
    real widths[3] = '{0.3, 0.9, 1.5};
    bit seen;
    real phase;

    initial begin
        // Check the wake hold against the controller's own
        report(dut.WAKE_HOLD == WAKE_HOLD,
               $sformatf("the controller's WAKE_HOLD is %0d, the test expects %0d", dut.WAKE_HOLD, WAKE_HOLD));

        // Reset
        #(3.3 * PERIOD);
        check_no_unknowns("in reset");
        report(vcm_pd && !valid && top_en && !bp_en && drv_en && drv_p == 9'h1ff && drv_n == 9'h1ff,
               "reset does not hold the power-down state");
        rst_n = 1'b1;
        input_lsb = 0.0;
        check_wake("after reset");
        check_no_unknowns("after reset");
        wait_valid(seen);
        report(seen, "no VALID after reset");

        // Sweep mid-code inputs
        foreach (codes[i])
            convert($itor(codes[i]) - 255.0);
        for (int k = 0; k < 20; k++)
            convert($itor($urandom_range(0, 511)) - 255.0 + ($urandom_range(0, 80) - 40) / 100.0);
        convert(-300.0);
        convert(300.0);
        $display("sweep done: %0d passed, %0d failed", passed, failed);

        // Release power-down
        pd = 1'b1;
        #(10.3 * PERIOD);
        report(vcm_pd && !valid && !bp_en && drv_en && !cmp_clk, "power-down state not held");
        input_lsb = 100.0;
        pd = 1'b0;
        check_wake("after power-down");
        wait_valid(seen);
        report(seen, "no VALID after power-down release");
        $display("release done: %0d passed, %0d failed", passed, failed);

        // Abandon a conversion at cycle 6
        input_lsb = -77.0;
        @(negedge top_en);
        repeat (4) @(posedge clk);
        #(PERIOD / 4.0);
        pd = 1'b1;
        #(2.0 * PERIOD);
        pd = 1'b0;
        input_lsb = 33.0;
        check_wake("after power-down at cycle 6");
        wait_valid(seen);
        report(seen, "no VALID after the abandoned conversion");
        $display("cycle-6 power-down done: %0d passed, %0d failed", passed, failed);

        // Short power-down pulses
        foreach (widths[width]) begin
            for (int step = 0; step < 3; step++) begin
                input_lsb = -200.0 + 60.0 * step + width;
                @(negedge top_en);
                repeat (step + 1) @(posedge clk);
                phase = 0.1 + 0.3 * step;
                #(phase * PERIOD);
                pd = 1'b1;
                #(widths[width] * PERIOD);
                report(vcm_pd && drv_en && !bp_en, $sformatf("pulse of %0.1f cycles not seen", widths[width]));
                pd = 1'b0;
                #1;
                report(vcm_pd, $sformatf("Vcm released with the pin after a pulse of %0.1f cycles", widths[width]));
                check_wake($sformatf("after a pulse of %0.1f cycles", widths[width]));
                wait_valid(seen);
                report(seen, "no VALID after a short pulse");
            end
        end
        $display("pulses done: %0d passed, %0d failed", passed, failed);

        // Reset in mid-conversion
        @(negedge top_en);
        repeat (3) @(posedge clk);
        rst_n = 1'b0;
        #1;
        check_no_unknowns("in a mid-conversion reset");
        report(dout == 9'd0 && !valid, "reset does not clear DOUT and VALID");
        #(2.0 * PERIOD);
        rst_n = 1'b1;
        check_wake("after a mid-conversion reset");
        wait_valid(seen);
        report(seen, "no VALID after a mid-conversion reset");

        $display("controller test: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #(2000.0 * PERIOD);
        $display("FAIL: time-out");
        $display("controller test: %0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
