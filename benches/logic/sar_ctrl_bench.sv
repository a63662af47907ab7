// Self-checking controller bench
`timescale 1ns / 1ps

module sar_ctrl_bench;

    localparam real PERIOD = 1000.0 / 1.2;
    localparam real LSB = 2.0 / 512.0;
    localparam real VCM = 0.5;

    // Name the check groups
    localparam int CODES = 0;
    localparam int TABLE = 1;
    localparam int PLATES = 2;
    localparam int RESET = 3;
    localparam int POWER_DOWN = 4;
    localparam int WAKE_UP = 5;
    localparam int PULSES = 6;
    localparam int GROUPS = 7;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp;
    logic       top_en, top_en_b, bp_en, bp_en_b, drv_en, drv_en_b;
    logic [8:0] drv_p, drv_n, dout;
    logic       cmp_clk, vcm_pd, vcm_pd_b, valid;
    real        input_volts = 0.0;
    real        offset_volts = 0.0;
    real        vinp = VCM;
    real        vinn = VCM;
    int         core_faults;

    sar_ctrl dut (.*);

    sar_core_model core (
        .vinp, .vinn, .offset(offset_volts),
        .top_en, .bp_en, .drv_en, .drv_p, .drv_n, .cmp_clk, .vcm_pd,
        .cmp, .faults(core_faults)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    always @(input_volts) begin
        vinp = VCM + input_volts / 2.0;
        vinn = VCM - input_volts / 2.0;
    end

    // Count checks and failures
    string group_names[GROUPS] = '{"codes", "cycle table", "bottom plates", "reset",
                                   "power-down", "wake-up", "short PD pulses"};
    int checks[GROUPS];
    int failures[GROUPS];
    int total_failures = 0;
    bit finished = 0;

    task automatic check(int group, bit ok, string what);
        checks[group]++;
        if (!ok) begin
            failures[group]++;
            total_failures++;
            $display("FAIL at %0.3f ns: %s: %s", $realtime, group_names[group], what);
        end
    endtask

    function automatic logic [8:0] ideal_code(real volts, real offset);
        real position = (volts - offset) / LSB + 255.5;
        if (position < 0.0)
            return 9'd0;
        if (position >= 512.0)
            return 9'd511;
        return 9'($rtoi(position));
    endfunction

    // Build the trial code of cycles 3 to 11 from the decided bits and a 1
    function automatic logic [8:0] trial_code(int cycle, logic [8:0] code);
        int tried = 11 - cycle;
        logic [8:0] decided = 9'h1ff << (tried + 1);
        return (code & decided) | (9'd1 << tried);
    endfunction

    // Track the expected state from the pins that the bench drives
    // Release lets the synchroniser clear at the first and second rising
    // edges, and the sampling state then lasts six cycles, so the first
    // sampling instant is the eighth rising edge after release.
    typedef enum {UNKNOWN, POWERED_DOWN, RELEASING, WAKING, CONVERTING} state_t;

    state_t     state = UNKNOWN;
    int         edges = 0;
    int         cycle = 0;
    logic [8:0] expected_dout = 9'd0;
    bit         expected_valid = 0;
    bit         in_flight = 0;
    logic [8:0] in_flight_code;
    real        in_flight_input;
    real        in_flight_offset;
    int         conversions_checked = 0;
    int         conversions_sampled = 0;
    int         conversions_cut = 0;
    event       edge_done;

    realtime last_clock_edge = 0.0;
    realtime last_pin_edge = 0.0;
    realtime last_assert = 0.0;
    realtime last_sample = -1.0;
    realtime top_rise = 0.0;
    realtime top_fall = 0.0;
    realtime bp_fall = 0.0;
    realtime vcm_pd_change = 0.0;

    task automatic drive_pins(bit new_pd, bit new_rst_n);
        bit was_asserted = pd || !rst_n;
        bit asserted = new_pd || !new_rst_n;
        pd = new_pd;
        rst_n = new_rst_n;
        last_pin_edge = $realtime;
        if (asserted) begin
            state = POWERED_DOWN;
            if (in_flight)
                conversions_cut++;
            in_flight = 0;
            expected_valid = 0;
            last_assert = $realtime;
            if (!new_rst_n)
                expected_dout = 9'd0;
        end else if (was_asserted) begin
            state = RELEASING;
            edges = 0;
        end
    endtask

    task automatic take_sample();
        in_flight = 1;
        in_flight_input = input_volts;
        in_flight_offset = offset_volts;
        in_flight_code = ideal_code(input_volts, offset_volts);
        conversions_sampled++;
    endtask

    always @(posedge clk) begin
        case (state)
            RELEASING:
                if (edges++ == 1) begin
                    state = WAKING;
                    edges = 0;
                end
            WAKING:
                if (edges++ == 5) begin
                    state = CONVERTING;
                    cycle = 2;
                    take_sample();
                end
            CONVERTING: begin
                cycle = (cycle + 1) % 12;
                expected_valid = 0;
                if (cycle == 2)
                    take_sample();
                if (cycle == 0 && in_flight) begin
                    expected_dout = in_flight_code;
                    expected_valid = 1;
                    in_flight = 0;
                end
            end
            default: ;
        endcase
        -> edge_done;
    end

    always @(clk)
        last_clock_edge = $realtime;

    // Compare every output with the cycle table a quarter cycle after each edge
    task automatic expect_bit(int group, string where, string name, logic actual, logic expected);
        check(group, actual === expected, $sformatf("%s: %s is %b, expected %b", where, name, actual, expected));
    endtask

    task automatic expect_code(int group, string where, string name, logic [8:0] actual, logic [8:0] expected);
        check(group, actual === expected, $sformatf("%s: %s is %b, expected %b", where, name, actual, expected));
    endtask

    task automatic check_outputs();
        bit    high = clk;
        string where;
        int    group;
        logic  top, bottom, drive, clocked, result;
        logic [8:0] trial;

        case (state)
            UNKNOWN:
                return;
            POWERED_DOWN, RELEASING: begin
                group = POWER_DOWN;
                where = state == RELEASING ? "releasing" : "power-down";
                top = 1'b1;
                bottom = 1'b0;
                drive = 1'b1;
            end
            WAKING: begin
                group = WAKE_UP;
                where = $sformatf("wake-up cycle %0d", edges);
                top = 1'b1;
                bottom = 1'b1;
                drive = 1'b0;
            end
            default: begin
                group = TABLE;
                where = $sformatf("cycle %0d", cycle);
                top = cycle <= 1;
                bottom = cycle <= 1 || (cycle == 2 && high);
                drive = cycle >= 3;
            end
        endcase
        where = {where, high ? ", high half" : ", low half"};
        clocked = state == CONVERTING && cycle >= 3 && !high;
        result = state == CONVERTING && expected_valid;

        expect_bit(group, where, "top_en", top_en, top);
        expect_bit(group, where, "top_en_b", top_en_b, !top);
        expect_bit(group, where, "bp_en", bp_en, bottom);
        expect_bit(group, where, "bp_en_b", bp_en_b, !bottom);
        expect_bit(group, where, "drv_en", drv_en, drive);
        expect_bit(group, where, "cmp_clk", cmp_clk, clocked);
        expect_bit(group, where, "valid", valid, result);

        // The drivers' pmos enable is off in power-down as well
        if (state == POWERED_DOWN || state == RELEASING) begin
            expect_bit(group, where, "drv_en_b", drv_en_b, 1'b1);
            expect_bit(group, where, "vcm_pd", vcm_pd, 1'b1);
            expect_bit(group, where, "vcm_pd_b", vcm_pd_b, 1'b0);
            expect_code(group, where, "drv_p", drv_p, 9'h1ff);
            expect_code(group, where, "drv_n", drv_n, 9'h1ff);
        end else begin
            expect_bit(group, where, "drv_en_b", drv_en_b, !drive);
            expect_bit(group, where, "vcm_pd", vcm_pd, 1'b0);
            expect_bit(group, where, "vcm_pd_b", vcm_pd_b, 1'b1);
        end

        if (state == CONVERTING && cycle >= 3) begin
            trial = trial_code(cycle, in_flight_code);
            expect_code(group, where, "drv_n", drv_n, trial);
            expect_code(group, where, "drv_p", drv_p, ~trial);
        end

        // Check the code where VALID is expected, and DOUT held elsewhere
        if (result && high) begin
            conversions_checked++;
            check(CODES, dout === expected_dout,
                  $sformatf("DOUT %0d for %0.4f mV with offset %0.4f mV, expected %0d",
                            dout, in_flight_input * 1.0e3, in_flight_offset * 1.0e3, expected_dout));
        end else begin
            expect_code(group, where, "dout", dout, expected_dout);
        end
    endtask

    always @(clk) begin
        #(PERIOD / 4.0);
        check_outputs();
    end

    // Check that outputs change only at clock and pin edges
    always @(top_en or top_en_b or bp_en or bp_en_b or drv_en or drv_en_b or drv_p or drv_n
             or cmp_clk or vcm_pd or vcm_pd_b or dout or valid) begin
        realtime moved;
        moved = $realtime;
        #0.001;
        if (state != UNKNOWN)
            check(TABLE, moved == last_clock_edge || moved == last_pin_edge,
                  $sformatf("an output changed at %0.3f ns, between clock and pin edges", moved));
    end

    // Keep the bottom plates still while the top plates are on VCM
    // Entering and leaving power-down moves them by design, so changes in
    // the time step where vcm_pd changes are left to the power-down checks.
    always @(top_en)
        if (top_en === 1'b1)
            top_rise = $realtime;
        else
            top_fall = $realtime;

    always @(vcm_pd)
        vcm_pd_change = $realtime;

    always @(negedge top_en)
        last_sample = $realtime;

    always @(negedge bp_en)
        bp_fall = $realtime;

    task automatic check_plates(realtime moved, string name);
        if (state == UNKNOWN || vcm_pd !== 1'b0 || vcm_pd_change == moved)
            return;
        check(PLATES, !(top_en === 1'b1 && top_rise < moved),
              $sformatf("%s changed while top_en was high", name));
    endtask

    always @(bp_en) begin
        realtime moved;
        moved = $realtime;
        #0.001;
        check_plates(moved, "bp_en");
        if (bp_en === 1'b0 && vcm_pd === 1'b0 && state != UNKNOWN)
            check(PLATES, top_en === 1'b0 && top_fall < moved,
                  "bottom switches opened with the top switches not yet open");
    end

    always @(drv_en) begin
        realtime moved;
        moved = $realtime;
        #0.001;
        check_plates(moved, "drv_en");
        if (drv_en === 1'b1 && vcm_pd === 1'b0 && state != UNKNOWN)
            check(PLATES, bp_en === 1'b0 && bp_fall < moved,
                  "drivers enabled with the bottom switches not yet open");
    end

    always @(drv_p or drv_n) begin
        realtime moved;
        moved = $realtime;
        #0.001;
        if (drv_en === 1'b1)
            check_plates(moved, "driver code");
    end

    // Flag only conversions sampled since the last PD or reset
    always @(posedge valid) begin
        #0.001;
        if (state != UNKNOWN)
            check(POWER_DOWN, last_sample > last_assert,
                  "VALID flags a conversion cut by PD or reset");
    end

    // Wait for a cycle of the expected sequence
    task automatic wait_cycle(int wanted);
        for (int count = 0; count < 40; count++) begin
            @(edge_done);
            if (state == CONVERTING && cycle == wanted)
                return;
        end
        check(TABLE, 0, $sformatf("the bench found no cycle %0d in 40 cycles", wanted));
    endtask

    // Convert one input
    // The offset changes only in cycle 0, after the previous decisions.
    task automatic convert(real volts, real offset);
        wait_cycle(3);
        #(PERIOD / 4.0);
        input_volts = volts;
        wait_cycle(0);
        #(PERIOD / 4.0);
        offset_volts = offset;
    endtask

    // Start the next conversion and stop at the given cycle of it
    task automatic follow_with(real volts, int target);
        wait_cycle(3);
        #(PERIOD / 4.0);
        input_volts = volts;
        if (target >= 3)
            wait_cycle(0);
        wait_cycle(target);
    endtask

    // Check the power-down state of every control
    task automatic check_power_down_state(int group, string what, logic [8:0] kept);
        check(group, top_en === 1'b1 && top_en_b === 1'b0 && bp_en === 1'b0 && bp_en_b === 1'b1
                     && drv_en === 1'b1 && drv_en_b === 1'b1 && drv_p === 9'h1ff && drv_n === 9'h1ff
                     && cmp_clk === 1'b0 && vcm_pd === 1'b1 && vcm_pd_b === 1'b0 && valid === 1'b0,
              $sformatf("%s: controls not in the power-down state", what));
        check(group, dout === kept, $sformatf("%s: DOUT is %0d, expected %0d", what, dout, kept));
    endtask

    // Count rising edges from release to the first sampling instant and VALID
    task automatic check_wake_up(int group, string what);
        logic [8:0] kept = dout;
        logic [8:0] expected = 9'd0;
        int sample_edge = 0;
        int valid_edge = 0;
        for (int count = 1; count <= 30 && valid_edge == 0; count++) begin
            @(posedge clk);
            #1;
            if (sample_edge == 0 && top_en === 1'b0) begin
                sample_edge = count;
                expected = ideal_code(input_volts, offset_volts);
            end
            if (valid === 1'b1)
                valid_edge = count;
            else
                check(group, dout === kept, $sformatf("%s: DOUT changed before the first VALID", what));
        end
        check(group, sample_edge == 8,
              $sformatf("%s: first sampling instant at rising edge %0d after release, expected 8", what, sample_edge));
        check(group, valid_edge == 18,
              $sformatf("%s: first VALID at rising edge %0d after release, expected 18", what, valid_edge));
        check(group, valid_edge != 0 && dout === expected,
              $sformatf("%s: first code %0d, expected %0d", what, dout, expected));
    endtask

    // Place an input a fraction of an LSB from the lower edge of a code
    function automatic real edge_input(int code, real fraction, real offset);
        return ($itor(code) - 255.5 + fraction) * LSB + offset;
    endfunction

    // Report progress and the final count
    task automatic report_progress(string what);
        int checked = 0;
        foreach (checks[group])
            checked += checks[group];
        $display("%s done: %0d checks, %0d failures so far (%0d in the analog core)",
                 what, checked, total_failures, core_faults);
    endtask

    task automatic finish_bench();
        if (finished)
            return;
        finished = 1;
        foreach (checks[group])
            $display("  %-16s %6d checks, %0d failed", group_names[group], checks[group], failures[group]);
        $display("  %-16s %6d faults", "analog core", core_faults);
        $display("bench_failures = %0d", total_failures + core_faults);
        $finish;
    endtask

    // Inputs and PD timing of the sequence
    int   edge_codes[$] = '{1, 2, 3, 64, 127, 128, 129, 192, 255, 256, 257, 320, 383, 384, 448, 509, 510, 511};
    real  fractions[4] = '{-0.3, -0.05, 0.05, 0.3};
    real  offsets[2] = '{5.3e-3, -3.7e-3};
    real  ends[10] = '{-1.2, -1.0, -0.9985, -0.5, -1.0e-3, 1.0e-3, 0.5, 0.9985, 1.0, 1.2};
    real  pd_phases[2] = '{0.3, 0.8};
    real  pulse_widths[3] = '{0.3, 0.55, 0.8};
    real  pulse_phases[4] = '{0.05, 0.35, 0.6, 0.85};
    int   pulse_cycles[4] = '{1, 2, 7, 11};
    int   seed = 20251;
    logic [8:0] kept;
    real  first;
    real  second;

    initial begin
        // Reset with the clock running
        $display("controller bench: reset");
        #(2.3 * PERIOD);
        drive_pins(1'b0, 1'b0);
        #1;
        check_power_down_state(RESET, "in reset", 9'd0);
        #(3.0 * PERIOD);
        input_volts = edge_input(300, 0.5, 0.0);
        drive_pins(1'b0, 1'b1);
        check_wake_up(RESET, "after reset");

        // Reset in mid-conversion
        convert(edge_input(97, 0.5, 0.0), 0.0);
        wait_cycle(6);
        #(0.3 * PERIOD);
        drive_pins(1'b0, 1'b0);
        #1;
        check_power_down_state(RESET, "reset in cycle 6", 9'd0);
        #(2.0 * PERIOD);
        input_volts = edge_input(410, 0.5, 0.0);
        drive_pins(1'b0, 1'b1);
        check_wake_up(RESET, "after a reset in cycle 6");
        report_progress("reset");

        // Sweep code edges, both ends and mid-scale with offsets of both signs
        foreach (offsets[k]) begin
            foreach (edge_codes[i])
                foreach (fractions[j])
                    convert(edge_input(edge_codes[i], fractions[j], offsets[k]), offsets[k]);
            foreach (ends[i])
                convert(ends[i], offsets[k]);
            convert(0.2 * LSB, offsets[k]);
            convert(-0.2 * LSB, offsets[k]);
        end
        for (int i = 0; i < 40; i++)
            convert(($random(seed) % 1100) * 1.0e-3, ($random(seed) % 80) * 1.0e-4);
        convert(0.0, 0.0);
        wait_cycle(1);
        wait_cycle(1);
        report_progress("code sweep");

        // Assert PD in every cycle of a conversion, in both halves
        for (int target = 0; target < 12; target++)
            foreach (pd_phases[j]) begin
                first = edge_input(75 + 30 * target, 0.25, 1.1e-3);
                kept = ideal_code(first, 1.1e-3);
                convert(first, 1.1e-3);
                follow_with(edge_input(136 + 30 * target, 0.25, 1.1e-3), target);
                #(pd_phases[j] * PERIOD);
                drive_pins(1'b1, 1'b1);
                #1;
                check_power_down_state(POWER_DOWN, $sformatf("PD in cycle %0d at %0.1f", target, pd_phases[j]), kept);
                input_volts = edge_input(400 - 25 * target, 0.25, 1.1e-3);
                #(3.0 * PERIOD);
                check(POWER_DOWN, dout === kept && valid === 1'b0,
                      $sformatf("PD in cycle %0d: DOUT %0d and VALID %b after 3 cycles, expected %0d and 0",
                                target, dout, valid, kept));
                drive_pins(1'b0, 1'b1);
                check_wake_up(WAKE_UP, $sformatf("release after PD in cycle %0d at %0.1f", target, pd_phases[j]));
            end
        report_progress("PD in every cycle");

        // Pulse PD for less than a cycle at several phases
        foreach (pulse_cycles[i])
            foreach (pulse_phases[j])
                foreach (pulse_widths[k]) begin
                    first = edge_input(60 + 33 * j + 11 * k, 0.25, -2.0e-3);
                    kept = ideal_code(first, -2.0e-3);
                    convert(first, -2.0e-3);
                    follow_with(edge_input(420 - 29 * i - 7 * k, 0.25, -2.0e-3), pulse_cycles[i]);
                    #(pulse_phases[j] * PERIOD);
                    drive_pins(1'b1, 1'b1);
                    input_volts = edge_input(250 + 19 * j - 23 * k, 0.25, -2.0e-3);
                    #1;
                    check_power_down_state(PULSES, $sformatf("pulse in cycle %0d at %0.2f", pulse_cycles[i],
                                                                   pulse_phases[j]), kept);
                    #(pulse_widths[k] * PERIOD - 1.0);
                    drive_pins(1'b0, 1'b1);
                    #1;
                    check(PULSES, vcm_pd === 1'b1, "vcm_pd released with the pin, before the synchroniser");
                    check_wake_up(PULSES, $sformatf("pulse of %0.2f cycles at %0.2f of cycle %0d",
                                                    pulse_widths[k], pulse_phases[j], pulse_cycles[i]));
                end

        // Pulse PD while the synchroniser clears and during the wake-up hold
        for (int edge_count = 1; edge_count <= 6; edge_count += 5) begin
            #(0.5 * PERIOD);
            drive_pins(1'b1, 1'b1);
            #(2.35 * PERIOD);
            drive_pins(1'b0, 1'b1);
            repeat (edge_count) @(posedge clk);
            #(0.35 * PERIOD);
            kept = dout;
            drive_pins(1'b1, 1'b1);
            #(0.3 * PERIOD);
            drive_pins(1'b0, 1'b1);
            #1;
            check(PULSES, dout === kept && vcm_pd === 1'b1, "pulse during wake-up not seen");
            check_wake_up(PULSES, $sformatf("pulse %0d edges after release", edge_count));
        end
        report_progress("short PD pulses");

        // Finish with a clean conversion
        convert(edge_input(333, 0.5, 0.0), 0.0);
        wait_cycle(1);
        wait_cycle(1);
        // Check that every conversion not cut was judged
        check(CODES, conversions_checked > 0 && conversions_checked == conversions_sampled - conversions_cut,
              $sformatf("%0d codes checked, %0d sampled and %0d cut by PD or reset",
                        conversions_checked, conversions_sampled, conversions_cut));
        report_progress("controller bench");
        finish_bench();
    end

    initial begin
        #(20000.0 * PERIOD);
        check(TABLE, 0, "time-out");
        finish_bench();
    end

endmodule
