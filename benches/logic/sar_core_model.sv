// Behavioural model of the analog core
`timescale 1ns / 1ps

module sar_core_model #(
    parameter real VREF = 1.0,
    parameter real VCM = 0.5,
    parameter real DECISION_DELAY = 20.0
) (
    input  real        vinp,
    input  real        vinn,
    input  real        offset,
    input  logic       top_en,
    input  logic       bp_en,
    input  logic       drv_en,
    input  logic [8:0] drv_p,
    input  logic [8:0] drv_n,
    input  logic       cmp_clk,
    input  logic       vcm_pd,
    output logic       cmp,
    output int         faults
);

    // Plates 0 to 8 carry the bits and plate 9 is the dummy unit, so each
    // side holds 512 units. The offset is the V(TOPN) - V(TOPP) at which the
    // comparator output changes.
    real  weight[10];
    real  plate_p[10];
    real  plate_n[10];
    real  charge_p = 0.0;
    real  charge_n = 0.0;
    logic top_was = 1'b1;
    logic decision;

    initial begin
        for (int i = 0; i < 9; i++)
            weight[i] = 2.0 ** i;
        weight[9] = 1.0;
        for (int i = 0; i < 10; i++) begin
            plate_p[i] = 0.0;
            plate_n[i] = 0.0;
        end
        cmp = 1'b0;
        faults = 0;
    end

    task automatic fault(string what);
        faults++;
        $display("FAIL at %0.3f ns: analog core: %s", $realtime, what);
    endtask

    function automatic real top_bias();
        return vcm_pd === 1'b1 ? 0.0 : VCM;
    endfunction

    function automatic real top_plate(bit n_side);
        real sum = n_side ? charge_n : charge_p;
        if (top_en !== 1'b0)
            return top_bias();
        for (int i = 0; i < 10; i++)
            sum += weight[i] * (n_side ? plate_n[i] : plate_p[i]);
        return sum / 512.0;
    endfunction

    // Follow the plates after every change of the controls
    // The top-plate charge is taken from the plates as they stood before
    // this time step, so a bottom plate that moves together with top_en
    // falling does not count as sampled.
    task automatic update();
        if (top_was === 1'b1 && top_en === 1'b0) begin
            charge_p = 512.0 * top_bias();
            charge_n = 512.0 * top_bias();
            for (int i = 0; i < 10; i++) begin
                charge_p -= weight[i] * plate_p[i];
                charge_n -= weight[i] * plate_n[i];
            end
        end
        top_was = top_en;

        if (bp_en === 1'b1 && drv_en === 1'b1)
            fault("drivers and bottom-plate switches both on");
        if (drv_en === 1'b1 && ((^drv_p) === 1'bx || (^drv_n) === 1'bx))
            fault($sformatf("unknown driver code %b %b", drv_p, drv_n));

        // Released plates float and keep their voltage
        for (int i = 0; i < 10; i++) begin
            if (bp_en === 1'b1) begin
                plate_p[i] = vinp;
                plate_n[i] = vinn;
            end else if (drv_en === 1'b1) begin
                plate_p[i] = (i < 9 && drv_p[i] === 1'b0) ? VREF : 0.0;
                plate_n[i] = (i < 9 && drv_n[i] === 1'b0) ? VREF : 0.0;
            end
        end
    endtask

    always @(top_en or bp_en or drv_en or drv_p or drv_n or vinp or vinn or vcm_pd) begin
        #0.001;
        update();
    end

    // Check the trial code of both sides
    always @(drv_p or drv_n or drv_en or vcm_pd) begin
        #0.001;
        if (drv_en === 1'b1 && vcm_pd === 1'b0 && drv_p !== ~drv_n)
            fault($sformatf("driver codes are not complements: drv_p %b, drv_n %b", drv_p, drv_n));
    end

    // Decide at each rising comparator clock
    // The SR latch holds the decision until the next one. A clock edge to X,
    // or one with unknown controls, is skipped, because only a controller
    // that has not been reset yet makes them and the bench judges its
    // outputs itself.
    always @(posedge cmp_clk) begin
        #0.001;
        update();
        if (cmp_clk === 1'b1 && (^{vcm_pd, top_en, drv_en}) !== 1'bx) begin
            if (vcm_pd !== 1'b0)
                fault("comparator clocked in power-down");
            if (top_en !== 1'b0 || drv_en !== 1'b1)
                fault("comparator clocked while the array is not driven");
            decision = (top_plate(1'b1) - top_plate(1'b0)) > offset;
            cmp <= #(DECISION_DELAY) decision;
        end
    end

endmodule
