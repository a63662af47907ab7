// Self-checking controller bench
`timescale 1ns / 1ps

module sar_ctrl_bench #(
    parameter int WAKE_HOLD = 1,
    parameter int DUTY_HOLD = 1
);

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
    localparam int DUTY = 7;
    localparam int GROUPS = 8;

    // Longest period, at RATE 7, and a margin
    localparam int LONGEST = 12 * 128 + 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [2:0] rate = 3'd0;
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
                                   "power-down", "wake-up", "short PD pulses", "duty cycle"};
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
    // edges, and the sampling state then lasts WAKE_HOLD + 2 cycles, so the
    // first sampling instant is rising edge WAKE_HOLD + 4 after release.
    // At RATE r above 0 each period ends with the core powered down for
    // 12 * 2^r - 12 - DUTY_HOLD cycles, then sampling for DUTY_HOLD cycles
    // before the conversion frame's cycle 0.
    typedef enum {UNKNOWN, POWERED_DOWN, RELEASING, WAKING, CONVERTING, IDLE, DUTY_WAKE} state_t;

    state_t     state = UNKNOWN;
    int         edges = 0;
    int         cycle = 0;
    int         idle_left = 0;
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

    // Expected rate, from the RATE pin's samples at each rising edge
    logic [2:0] rate_meta_seen = 3'd0;
    logic [2:0] rate_sync_seen = 3'd0;
    logic [2:0] rate_last_seen = 3'd0;
    int         rate_taken = 0;
    int         expected_period = 12;
    int         expected_track = WAKE_HOLD + 2;
    bit         expected_release = 1;

    realtime last_clock_edge = 0.0;
    realtime last_pin_edge = 0.0;
    realtime last_assert = 0.0;
    realtime last_sample = -1.0;
    realtime top_rise = 0.0;
    realtime top_fall = 0.0;
    realtime bp_fall = 0.0;
    realtime vcm_pd_change = 0.0;

    // Controller's own instants and frames, counted in rising edges
    int edge_count = 0;
    int instants = 0;
    bit instant_known = 0;
    int instant_edge = 0;
    int last_period = 0;
    int bottom_close_edge = 0;
    int core_release_edge = 0;
    int idle_start_edge = 0;
    bit idle_from_frame = 0;
    bit frame_open = 0;
    int frame_pulses = 0;
    int frame_close_edge = -1;
    int valid_rise_edge = -1;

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
            instant_known = 0;
            frame_open = 0;
            idle_from_frame = 0;
            if (!new_rst_n) begin
                expected_dout = 9'd0;
                rate_meta_seen = 3'd0;
                rate_sync_seen = 3'd0;
                rate_last_seen = 3'd0;
                rate_taken = 0;
            end
        end else if (was_asserted) begin
            state = RELEASING;
            edges = 0;
            expected_track = WAKE_HOLD + 2;
            expected_release = 1;
        end
    endtask

    task automatic take_sample();
        in_flight = 1;
        in_flight_input = input_volts;
        in_flight_offset = offset_volts;
        in_flight_code = ideal_code(input_volts, offset_volts);
        conversions_sampled++;
    endtask

    // End a period and take a new rate if two synchronised samples agree
    task automatic end_period();
        if (in_flight) begin
            expected_dout = in_flight_code;
            expected_valid = 1;
            in_flight = 0;
        end
        if (rate_sync_seen == rate_last_seen)
            rate_taken = rate_sync_seen;
        expected_period = 12 << rate_taken;
        expected_track = rate_taken == 0 ? 2 : DUTY_HOLD + 2;
        expected_release = rate_taken != 0;
        if (rate_taken != 0) begin
            state = IDLE;
            idle_left = expected_period - 12 - DUTY_HOLD;
        end
    endtask

    task automatic start_conversion_frame();
        state = CONVERTING;
        cycle = 0;
    endtask

    always @(posedge clk) begin
        edge_count++;
        case (state)
            RELEASING:
                if (edges++ == 1) begin
                    state = WAKING;
                    edges = 0;
                end
            WAKING:
                if (edges++ == WAKE_HOLD + 1) begin
                    state = CONVERTING;
                    cycle = 2;
                    take_sample();
                end
            CONVERTING: begin
                cycle = (cycle + 1) % 12;
                expected_valid = 0;
                if (cycle == 2)
                    take_sample();
                if (cycle == 0)
                    end_period();
            end
            IDLE: begin
                expected_valid = 0;
                if (--idle_left == 0) begin
                    state = DUTY_WAKE;
                    edges = 0;
                    if (DUTY_HOLD == 0)
                        start_conversion_frame();
                end
            end
            DUTY_WAKE:
                if (++edges == DUTY_HOLD)
                    start_conversion_frame();
            default: ;
        endcase
        if (rst_n) begin
            rate_last_seen = rate_sync_seen;
            rate_sync_seen = rate_meta_seen;
            rate_meta_seen = rate;
        end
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
            IDLE: begin
                group = DUTY;
                where = $sformatf("RATE %0d idle, %0d cycles left", rate_taken, idle_left);
                top = 1'b1;
                bottom = 1'b0;
                drive = 1'b1;
            end
            DUTY_WAKE: begin
                group = DUTY;
                where = $sformatf("RATE %0d wake cycle %0d", rate_taken, edges);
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
        result = (state == CONVERTING || state == IDLE) && expected_valid;

        expect_bit(group, where, "top_en", top_en, top);
        expect_bit(group, where, "top_en_b", top_en_b, !top);
        expect_bit(group, where, "bp_en", bp_en, bottom);
        expect_bit(group, where, "bp_en_b", bp_en_b, !bottom);
        expect_bit(group, where, "drv_en", drv_en, drive);
        expect_bit(group, where, "cmp_clk", cmp_clk, clocked);
        expect_bit(group, where, "valid", valid, result);

        // The drivers' pmos enable is off in power-down as well
        if (state == POWERED_DOWN || state == RELEASING || state == IDLE) begin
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

    // Measure each period and wake of the controller from its own outputs
    // Every sampling instant must follow the previous one by 12 * 2^r cycles
    // and follow the closing of the bottom switches by the expected wake.
    // The core's release is checked after every wake, even one as short as
    // a continuous frame's two cycles (a hold of 0).
    always @(negedge top_en) begin
        realtime moved;
        moved = $realtime;
        #0.001;
        if (state != UNKNOWN && moved != last_pin_edge && pd === 1'b0 && rst_n === 1'b1) begin
            instants++;
            last_period = instant_known ? edge_count - instant_edge : 0;
            if (instant_known)
                check(DUTY, last_period == expected_period,
                      $sformatf("sampling instants %0d cycles apart, expected %0d at RATE %0d",
                                last_period, expected_period, rate_taken));
            check(DUTY, edge_count - bottom_close_edge == expected_track,
                  $sformatf("bottom plates tracked for %0d cycles before the sampling instant, expected %0d",
                            edge_count - bottom_close_edge, expected_track));
            if (expected_release)
                check(DUTY, edge_count - core_release_edge == expected_track,
                      $sformatf("core released %0d cycles before the sampling instant, expected %0d",
                                edge_count - core_release_edge, expected_track));
            instant_known = 1;
            instant_edge = edge_count;
            frame_open = 1;
            frame_pulses = 0;
        end
    end

    always @(posedge bp_en)
        bottom_close_edge = edge_count;

    always @(posedge cmp_clk)
        if (frame_open)
            frame_pulses++;

    // Keep the core powered from the sampling instant to the period's end
    always @(posedge clk) begin
        int frame_cycle;
        #(PERIOD / 4.0);
        frame_cycle = 2 + edge_count - instant_edge;
        if (frame_open && frame_cycle <= 11) begin
            check(DUTY, vcm_pd === 1'b0 && vcm_pd_b === 1'b1 && top_en === 1'b0 && top_en_b === 1'b1,
                  $sformatf("core powered down or top switches closed in cycle %0d of a conversion frame",
                            frame_cycle));
            if (frame_cycle >= 3)
                check(DUTY, drv_en === 1'b1 && drv_en_b === 1'b0 && bp_en === 1'b0 && bp_en_b === 1'b1,
                      $sformatf("array not driven in cycle %0d of a conversion frame", frame_cycle));
        end
    end

    // Power the core down only where a conversion frame ends
    always @(posedge vcm_pd) begin
        realtime moved;
        moved = $realtime;
        #0.0005;
        if (state != UNKNOWN && moved != last_pin_edge) begin
            if (frame_open)
                check(DUTY, edge_count - instant_edge == 10,
                      $sformatf("core powered down in cycle %0d of a conversion frame",
                                2 + edge_count - instant_edge));
            idle_start_edge = edge_count;
            idle_from_frame = 1;
        end
    end

    always @(negedge vcm_pd) begin
        int expected;
        #0.001;
        core_release_edge = edge_count;
        expected = (12 << rate_taken) - 12 - DUTY_HOLD;
        if (state != UNKNOWN && idle_from_frame)
            check(DUTY, edge_count - idle_start_edge == expected,
                  $sformatf("core idle for %0d cycles at RATE %0d, expected %0d",
                            edge_count - idle_start_edge, rate_taken, expected));
        idle_from_frame = 0;
    end

    // End each conversion frame with nine comparator clocks
    always @(posedge top_en) begin
        realtime moved;
        moved = $realtime;
        #0.001;
        if (frame_open && moved != last_pin_edge) begin
            check(DUTY, edge_count - instant_edge == 10,
                  $sformatf("top switches closed in cycle %0d of a conversion frame", 2 + edge_count - instant_edge));
            check(DUTY, frame_pulses == 9,
                  $sformatf("%0d comparator clocks in a conversion frame, expected 9", frame_pulses));
            frame_open = 0;
            frame_close_edge = edge_count;
        end
    end

    // Raise VALID for one cycle where a frame ends, and move DOUT only then
    always @(posedge valid) begin
        #0.002;
        if (state != UNKNOWN)
            check(DUTY, frame_close_edge == edge_count, "VALID rose where no conversion frame ended");
        valid_rise_edge = edge_count;
    end

    always @(negedge valid) begin
        realtime moved;
        moved = $realtime;
        #0.002;
        if (state != UNKNOWN && moved != last_pin_edge)
            check(DUTY, edge_count == valid_rise_edge + 1,
                  $sformatf("VALID high for %0d cycles", edge_count - valid_rise_edge));
    end

    always @(dout) begin
        realtime moved;
        moved = $realtime;
        #0.003;
        if (state != UNKNOWN && moved != last_pin_edge)
            check(DUTY, valid === 1'b1 && valid_rise_edge == edge_count, "DOUT changed without a new result");
    end

    // Wait for a cycle of the expected sequence
    task automatic wait_cycle(int wanted);
        int limit = rate == 3'd0 && rate_taken == 0 ? 40 : LONGEST;
        for (int count = 0; count < limit; count++) begin
            @(edge_done);
            if (state == CONVERTING && cycle == wanted)
                return;
        end
        check(TABLE, 0, $sformatf("the bench found no cycle %0d in %0d cycles", wanted, limit));
    endtask

    // Wait for the controller's next sampling instant
    // This returns a quarter cycle after the instant, in cycle 2.
    task automatic wait_instant(string what);
        int seen = instants;
        for (int count = 0; count < LONGEST; count++) begin
            @(posedge clk);
            #(PERIOD / 4.0);
            if (instants != seen)
                return;
        end
        check(DUTY, 0, $sformatf("%s: no sampling instant in %0d cycles", what, LONGEST));
    endtask

    // Check the length of the period that ends at the next instant
    task automatic expect_period(int value, string what);
        wait_instant(what);
        check(DUTY, last_period == 12 << value,
              $sformatf("%s: period of %0d cycles, expected %0d for RATE %0d", what, last_period, 12 << value, value));
    endtask

    // Set RATE and wait until its periods have begun
    // Any change is taken at the end of the frame after the next instant.
    task automatic settle_rate(int value);
        rate = 3'(value);
        wait_instant($sformatf("RATE set to %0d", value));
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
        check(group, sample_edge == WAKE_HOLD + 4,
              $sformatf("%s: first sampling instant at rising edge %0d after release, expected %0d",
                        what, sample_edge, WAKE_HOLD + 4));
        check(group, valid_edge == WAKE_HOLD + 14,
              $sformatf("%s: first VALID at rising edge %0d after release, expected %0d",
                        what, valid_edge, WAKE_HOLD + 14));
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

    // Convert at one rate for whole periods
    task automatic run_rate(int value, int periods);
        settle_rate(value);
        for (int period = 1; period <= periods; period++) begin
            wait_cycle(3);
            #(PERIOD / 4.0);
            input_volts = edge_input(40 + 61 * value + 17 * period, 0.25, offset_volts);
            expect_period(value, $sformatf("RATE %0d, period %0d", value, period));
        end
    endtask

    // Change RATE so that it is first sampled a number of edges before a period's end
    // This starts a quarter cycle after a sampling instant, and the period
    // ends ten edges after it.
    task automatic change_at(int new_rate, int ahead);
        repeat (9 - ahead) @(posedge clk);
        #(PERIOD / 2.0);
        rate = 3'(new_rate);
    endtask

    // Change the three RATE bits at different times around one edge
    // The first bit moves 2.5 ns before the edge that is the given number of
    // edges before the period's end, and the others 1.5 ns and 4 ns after it.
    task automatic skew_at(int new_rate, int ahead, int first_bit);
        logic [2:0] target = 3'(new_rate);
        int         bit_index;
        repeat (9 - ahead) @(posedge clk);
        #(PERIOD - 2.5);
        bit_index = first_bit;
        rate[bit_index] = target[bit_index];
        #4.0;
        bit_index = (first_bit + 1) % 3;
        rate[bit_index] = target[bit_index];
        #2.5;
        bit_index = (first_bit + 2) % 3;
        rate[bit_index] = target[bit_index];
    endtask

    // Check which period a clean RATE change is taken at
    // A rate first sampled three or more edges before the period's end is
    // taken there, and a later one at the next end.
    task automatic change_rate(int old_rate, int new_rate, int ahead);
        string what = $sformatf("RATE %0d to %0d sampled %0d edges before the end", old_rate, new_rate, ahead);
        settle_rate(old_rate);
        change_at(new_rate, ahead);
        expect_period(ahead >= 3 ? new_rate : old_rate, {what, ", first period"});
        expect_period(new_rate, {what, ", second period"});
    endtask

    // Check which period a skewed RATE change is taken at
    // Every bit differs between the two rates, so the edge in the skew
    // samples a mix that disagrees with the samples on either side. The new
    // rate is taken at the period's end only if the mix came four or more
    // edges before it, and never the mix.
    task automatic skew_rate(int old_rate, int new_rate, int ahead, int first_bit);
        string what = $sformatf("RATE %0d to %0d skewed around %0d edges before the end, bit %0d first",
                                old_rate, new_rate, ahead, first_bit);
        settle_rate(old_rate);
        skew_at(new_rate, ahead, first_bit);
        expect_period(ahead >= 4 ? new_rate : old_rate, {what, ", first period"});
        expect_period(new_rate, {what, ", second period"});
    endtask

    // Make two period ends in a row see disagreeing samples
    // Both periods must keep the old rate, so a disagreeing sample must not
    // be kept as the rate in force.
    task automatic disagree_twice(int old_rate, int first_rate, int second_rate, bit skewed);
        string what = $sformatf("RATE %0d to %0d to %0d%s, disagreeing twice", old_rate, first_rate, second_rate,
                                skewed ? " skewed" : "");
        settle_rate(old_rate);
        if (skewed)
            skew_at(first_rate, 3, 0);
        else
            change_at(first_rate, 2);
        expect_period(old_rate, {what, ", first period"});
        if (skewed)
            skew_at(second_rate, 3, 1);
        else
            change_at(second_rate, 2);
        expect_period(old_rate, {what, ", second period"});
        expect_period(second_rate, {what, ", third period"});
    endtask

    // Assert PD or RST_N at a point of a duty-cycled period and release it
    // The point counts rising edges from the sampling instant.
    task automatic interrupt_period(int value, bit reset, int point, string where, real phase, real width);
        string      what = $sformatf("%s at RATE %0d in %s at %0.1f for %0.1f cycles",
                                     reset ? "RST_N" : "PD", value, where, phase, width);
        logic [8:0] held;
        settle_rate(value);
        repeat (point) @(posedge clk);
        #((point == 0 ? phase - 0.25 : phase) * PERIOD);
        held = reset ? 9'd0 : expected_dout;
        drive_pins(!reset, !reset);
        #1;
        check_power_down_state(DUTY, what, held);
        input_volts = edge_input(30 + (13 * point) % 450, 0.25, offset_volts);
        #(width * PERIOD - 1.0);
        drive_pins(1'b0, 1'b1);
        check_wake_up(DUTY, what);
        expect_period(value, {what, ", period after the wake"});
    endtask

    // Release PD or RST_N with RATE changing just before the first period's end
    // RATE is first sampled new two edges before that end, so the period
    // repeats the rate in force: 0 after RST_N, the old rate after PD.
    task automatic release_with_change(bit reset);
        string what = $sformatf("%s released with RATE 2 changing to 3", reset ? "RST_N" : "PD");
        settle_rate(2);
        repeat (15) @(posedge clk);
        #(0.3 * PERIOD);
        drive_pins(!reset, !reset);
        #1;
        check_power_down_state(DUTY, what, reset ? 9'd0 : expected_dout);
        #(3.0 * PERIOD - 1.0);
        drive_pins(1'b0, 1'b1);
        fork
            check_wake_up(DUTY, what);
            begin
                repeat (WAKE_HOLD + 11) @(posedge clk);
                #(PERIOD / 2.0);
                rate = 3'd3;
            end
        join
        expect_period(reset ? 0 : 2, {what, ", first period"});
        expect_period(3, {what, ", second period"});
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
    int   rate_pairs[4][2] = '{'{0, 1}, '{1, 2}, '{2, 1}, '{2, 0}};
    int   skew_pairs[4][2] = '{'{3, 4}, '{4, 3}, '{2, 5}, '{5, 2}};
    int   points[$];
    string point_names[$];
    int   idle_cycles;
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

        // Pulse PD while the synchroniser clears and in every cycle of the wake
        for (int pulse_edge = 1; pulse_edge <= WAKE_HOLD + 3; pulse_edge++) begin
            #(0.5 * PERIOD);
            drive_pins(1'b1, 1'b1);
            #(2.35 * PERIOD);
            drive_pins(1'b0, 1'b1);
            repeat (pulse_edge) @(posedge clk);
            #(0.35 * PERIOD);
            kept = dout;
            drive_pins(1'b1, 1'b1);
            #(0.3 * PERIOD);
            drive_pins(1'b0, 1'b1);
            #1;
            check(PULSES, dout === kept && vcm_pd === 1'b1, "pulse during wake-up not seen");
            check_wake_up(PULSES, $sformatf("pulse %0d edges after release", pulse_edge));
        end
        report_progress("short PD pulses");

        // Convert at every rate for three whole periods
        convert(edge_input(200, 0.25, 1.7e-3), 1.7e-3);
        for (int value = 0; value < 8; value++)
            run_rate(value, 3);
        report_progress("duty cycle at every rate");

        // Change RATE at each edge around a period's end
        foreach (rate_pairs[i])
            for (int ahead = -1; ahead <= 4; ahead++)
                change_rate(rate_pairs[i][0], rate_pairs[i][1], ahead);
        report_progress("RATE changes");

        // Skew the RATE bits around each edge near a period's end
        foreach (skew_pairs[i])
            for (int ahead = -1; ahead <= 4; ahead++)
                skew_rate(skew_pairs[i][0], skew_pairs[i][1], ahead, (i + ahead + 3) % 3);
        for (int ahead = 2; ahead <= 4; ahead++) begin
            skew_rate(7, 0, ahead, ahead % 3);
            skew_rate(0, 7, ahead, (ahead + 1) % 3);
        end
        disagree_twice(1, 2, 3, 1'b0);
        disagree_twice(0, 5, 1, 1'b0);
        disagree_twice(3, 4, 3, 1'b1);
        disagree_twice(1, 6, 1, 1'b1);
        report_progress("skewed RATE bits");

        // Assert PD and RST_N in every part of a duty-cycled period
        for (int value = 1; value <= 3; value += 2) begin
            idle_cycles = (12 << value) - 12 - DUTY_HOLD;
            points = '{0, 4, 9, 10, 11, 10 + idle_cycles / 2, 9 + idle_cycles};
            point_names = '{"cycle 2", "cycle 6", "cycle 11", "the first idle cycle", "the second idle cycle",
                            "mid-idle", "the last idle cycle"};
            if (DUTY_HOLD > 0) begin
                points.push_back(10 + idle_cycles);
                point_names.push_back("the first wake cycle");
                points.push_back(9 + idle_cycles + DUTY_HOLD);
                point_names.push_back("the last wake cycle");
            end
            points.push_back(10 + idle_cycles + DUTY_HOLD);
            point_names.push_back("cycle 0");
            points.push_back(11 + idle_cycles + DUTY_HOLD);
            point_names.push_back("cycle 1");
            foreach (points[i])
                foreach (pd_phases[j]) begin
                    interrupt_period(value, 1'b0, points[i], point_names[i], pd_phases[j], 3.0);
                    interrupt_period(value, 1'b1, points[i], point_names[i], pd_phases[j], 3.0);
                end
            for (int i = 3; i < points.size(); i++)
                interrupt_period(value, 1'b0, points[i], point_names[i], 0.6, 0.4);
        end
        release_with_change(1'b0);
        release_with_change(1'b1);
        report_progress("PD and RST_N when duty-cycled");

        // Return to converting every frame
        settle_rate(0);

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

    // Check the holds against the controller's own
    initial begin
        #1;
        check(WAKE_UP, dut.WAKE_HOLD == WAKE_HOLD, $sformatf("the controller's WAKE_HOLD is %0d, the bench expects %0d",
                                                            dut.WAKE_HOLD, WAKE_HOLD));
        check(DUTY, dut.DUTY_HOLD == DUTY_HOLD, $sformatf("the controller's DUTY_HOLD is %0d, the bench expects %0d",
                                                         dut.DUTY_HOLD, DUTY_HOLD));
    end

    initial begin
        #(100000.0 * PERIOD);
        check(TABLE, 0, "time-out");
        finish_bench();
    end

endmodule
