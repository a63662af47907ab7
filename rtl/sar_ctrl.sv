// SAR conversion controller
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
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
    // Cycle 1 lasts four cycles longer after a wake-up, so six of sampling in all
    localparam logic [2:0] WAKE_HOLD = 3'd4;

    logic       pd_set, pd_meta, pd_sync;
    logic [3:0] cycle, next_cycle;
    logic [2:0] hold;
    logic [8:0] trial;
    logic       sample_q, sample_late_q, convert_q, ready;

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
            hold      <= WAKE_HOLD;
            trial     <= 9'd0;
            sample_q  <= 1'b1;
            convert_q <= 1'b0;
            ready     <= 1'b0;
        end else begin
            cycle     <= next_cycle;
            sample_q  <= next_cycle <= 4'd1;
            convert_q <= next_cycle >= 4'd3;
            ready     <= cycle == LAST_CYCLE;
            if (cycle == 4'd1 && hold != 3'd0)
                hold <= hold - 3'd1;
            if (cycle == 4'd2)
                trial <= 9'b1_0000_0000;
            if (cycle >= 4'd3 && cycle < LAST_CYCLE) begin
                trial[LAST_CYCLE - cycle]        <= cmp;
                trial[LAST_CYCLE - cycle - 4'd1] <= 1'b1;
            end
        end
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
        else if (!pd_sync && cycle == LAST_CYCLE)
            dout <= {trial[8:1], cmp};
    end

    // Drive the analog core
    // In power-down the top plates stay on VCM, every bottom plate is held
    // at VSS and the comparator stays in reset.
    // The drivers' enable pmos is off in power-down too. At 1.08 V the gate of
    // the input pmos sits only 80 mV above VREF, and alone it let 60 nA through
    // the 42 drivers at ff and 70 C.
    assign top_en   = pd_sync | sample_q;
    assign bp_en    = ~pd_sync & (sample_q | sample_late_q);
    assign drv_en   = pd_sync | convert_q;
    assign drv_p    = pd_sync ? 9'h1ff : ~trial;
    assign drv_n    = pd_sync ? 9'h1ff : trial;
    assign cmp_clk  = convert_q & ~clk;
    assign vcm_pd   = pd | pd_sync;
    assign valid    = ready;

    assign top_en_b = ~top_en;
    assign bp_en_b  = ~bp_en;
    assign drv_en_b = ~drv_en | pd_sync;
    assign vcm_pd_b = ~vcm_pd;

endmodule
