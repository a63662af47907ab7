// SAR conversion controller
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [2:0] rate,      // 0 converts every frame; r converts one frame in 2^r
    input  logic       cmp,       // high keeps the trial bit
    output logic       top_en,
    output logic       top_en_b,
    output logic       bp_en,
    output logic       bp_en_b,
    output logic       drv_en,
    output logic       drv_en_b,
    output logic [8:0] drv_p,     // low drives the p-side plate to VREF
    output logic [8:0] drv_n,     // low drives the n-side plate to VREF
    output logic       cmp_clk,
    output logic       vcm_pd,
    output logic       vcm_pd_b,
    output logic [8:0] dout,
    output logic       valid
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;
    // Wake from the PD pin or reset: cycle 1 lasts WAKE_HOLD cycles longer,
    // so the core samples for WAKE_HOLD + 2 cycles. Both holds are one cycle
    // more than the shortest that gave settled codes and VCM at every corner
    // and crossing (make hold-search-pin and make hold-search).
    parameter int WAKE_HOLD = 1;
    // Duty-cycled wake: the core is released this many cycles before the
    // conversion frame's cycle 0, so it samples for DUTY_HOLD + 2 cycles
    parameter int DUTY_HOLD = 1;

    // Check the holds
    // At least two idle cycles at r = 1 keep the switch controls clean.
    if (WAKE_HOLD < 0 || WAKE_HOLD > 7)
        $error("WAKE_HOLD must lie between 0 and 7");
    if (DUTY_HOLD < 0 || DUTY_HOLD > 10)
        $error("DUTY_HOLD must lie between 0 and 10");

    logic       pd_set, pd_meta, pd_sync;
    logic [3:0] cycle, next_cycle;
    logic [2:0] hold;
    logic [8:0] trial;
    logic       sample_q, sample_late_q, convert_q, ready;
    logic [2:0] rate_meta, rate_sync, rate_last, r, next_r;
    logic [6:0] left, next_left;
    logic       period_end, next_awake, next_converting, idle_q, core_pd;

    // Synchronise power-down
    // Both stages are set asynchronously so that a pulse shorter than a
    // cycle still restarts the whole wake-up sequence.
    assign pd_set = pd | ~rst_n;

    always_ff @(posedge clk or posedge pd_set) begin
        if (pd_set) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

    // Synchronise the rate
    // RATE may come from another clock domain. A new rate is taken at a
    // period's end only when two successive synchronised samples agree.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rate_meta <= 3'd0;
            rate_sync <= 3'd0;
            rate_last <= 3'd0;
        end else begin
            rate_meta <= rate;
            rate_sync <= rate_meta;
            rate_last <= rate_sync;
        end
    end

    // Count the frames left before the conversion frame
    // A period is 2^r frames of twelve cycles: idle frames, then the
    // conversion frame, whose last cycle ends the period.
    assign period_end = cycle == LAST_CYCLE && left == 7'd0;
    assign next_r = period_end && rate_sync == rate_last ? rate_sync : r;

    always_comb begin
        if (period_end)
            next_left = 7'((8'd1 << next_r) - 8'd1);
        else
            next_left = cycle == LAST_CYCLE ? left - 7'd1 : left;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            r <= 3'd0;
        else if (!pd_sync)
            r <= next_r;
    end

    // Wake the core DUTY_HOLD cycles before the conversion frame
    assign next_converting = next_left == 7'd0;
    assign next_awake = next_converting
                      || (next_left == 7'd1 && 32'(next_cycle) >= 32'(12 - DUTY_HOLD));

    // Step the cycle counter
    always_comb begin
        if (cycle == 4'd1 && hold != 3'd0)
            next_cycle = cycle;
        else if (cycle == LAST_CYCLE)
            next_cycle = 4'd0;
        else
            next_cycle = cycle + 4'd1;
    end

    // Run the conversion
    always_ff @(posedge clk or posedge pd_sync) begin
        if (pd_sync) begin
            cycle     <= 4'd0;
            hold      <= 3'(WAKE_HOLD);
            trial     <= 9'd0;
            sample_q  <= 1'b1;
            convert_q <= 1'b0;
            ready     <= 1'b0;
            left      <= 7'd0;
        end else begin
            cycle     <= next_cycle;
            left      <= next_left;
            // Entering an idle stretch, the sampling and driving states
            // change a cycle after the core is powered down, so no switch
            // control can pulse at the edge where the core powers down.
            sample_q  <= next_converting ? next_cycle <= 4'd1 : !period_end;
            convert_q <= next_converting ? next_cycle >= 4'd3 : period_end;
            ready     <= period_end;
            if (cycle == 4'd1 && hold != 3'd0)
                hold <= hold - 3'd1;
            if (left == 7'd0 && cycle == 4'd2)
                trial <= 9'b1_0000_0000;
            if (left == 7'd0 && cycle >= 4'd3 && cycle < LAST_CYCLE) begin
                trial[LAST_CYCLE - cycle]        <= cmp;
                trial[LAST_CYCLE - cycle - 4'd1] <= 1'b1;
            end
        end
    end

    // Power the core down between duty-cycled conversions
    // The flop clears at a clock edge while pd_sync is high, which comes
    // before every release, rather than with pd_sync itself. An asynchronous
    // clear racing pd_sync to the controls' gates could pulse them.
    always_ff @(posedge clk) begin
        if (pd_sync)
            idle_q <= 1'b0;
        else
            idle_q <= !next_awake;
    end

    // Hold the bottom switches half a cycle past the top switches
    always_ff @(negedge clk or posedge pd_sync) begin
        if (pd_sync)
            sample_late_q <= 1'b0;
        else
            sample_late_q <= sample_q;
    end

    // Load the result
    // Bit 0 comes straight from the comparator, because trial[0] still
    // holds its trial 1 at this edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= 9'd0;
        else if (!pd_sync && period_end)
            dout <= {trial[8:1], cmp};
    end

    // Drive the analog core
    // In power-down, from the pin or between duty-cycled conversions, the
    // top plates stay on VCM, every bottom plate is held at VSS and the
    // comparator stays in reset.
    // The drivers' enable pmos is off in power-down too. At 1.08 V the gate of
    // the input pmos sits only 80 mV above VREF, and alone it let 60 nA through
    // the 42 drivers at ff and 70 C.
    assign core_pd  = pd_sync | idle_q;
    assign top_en   = core_pd | sample_q;
    assign bp_en    = ~core_pd & (sample_q | sample_late_q);
    assign drv_en   = core_pd | convert_q;
    assign drv_p    = core_pd ? 9'h1ff : ~trial;
    assign drv_n    = core_pd ? 9'h1ff : trial;
    assign cmp_clk  = convert_q & ~clk & ~core_pd;
    assign vcm_pd   = pd | core_pd;
    assign valid    = ready;

    assign top_en_b = ~top_en;
    assign bp_en_b  = ~bp_en;
    assign drv_en_b = ~drv_en | core_pd;
    assign vcm_pd_b = ~vcm_pd;

endmodule
