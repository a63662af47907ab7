// Controller reset test
`timescale 1ns / 1ps

module sar_ctrl_reset #(
    parameter int WAKE_HOLD = 1
);

    localparam real PERIOD = 1000.0 / 1.2;
    localparam int PORTS = 13;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [2:0] rate = 3'd0;
    logic       cmp = 1'b0;
    logic       top_en, top_en_b, bp_en, bp_en_b, drv_en, drv_en_b;
    logic [8:0] drv_p, drv_n, dout;
    logic       cmp_clk, vcm_pd, vcm_pd_b, valid;
    wire [36:0] outputs = {top_en, top_en_b, bp_en, bp_en_b, drv_en, drv_en_b, drv_p, drv_n,
                           cmp_clk, vcm_pd, vcm_pd_b, dout, valid};

    sar_ctrl dut (.*);

    // Power up a second controller with PD high and RST_N never asserted
    logic       power_up_pd = 1'b1;
    logic [2:0] power_up_rate = 3'd5;
    logic       power_up_cmp = 1'b0;
    wire [36:0] power_up_outputs;

    sar_ctrl power_up (
        .clk, .rst_n(1'b1), .pd(power_up_pd), .rate(power_up_rate), .cmp(power_up_cmp),
        .top_en(power_up_outputs[36]), .top_en_b(power_up_outputs[35]),
        .bp_en(power_up_outputs[34]), .bp_en_b(power_up_outputs[33]),
        .drv_en(power_up_outputs[32]), .drv_en_b(power_up_outputs[31]),
        .drv_p(power_up_outputs[30:22]), .drv_n(power_up_outputs[21:13]),
        .cmp_clk(power_up_outputs[12]), .vcm_pd(power_up_outputs[11]),
        .vcm_pd_b(power_up_outputs[10]), .dout(power_up_outputs[9:1]),
        .valid(power_up_outputs[0])
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Answer each comparator clock with a fixed pseudo-random decision
    int seed = 7;

    always @(posedge cmp_clk)
        cmp <= #20 $random(seed) & 1;

    always @(posedge power_up_outputs[12])
        power_up_cmp <= #20 $random(seed) & 1;

    // Name the ports that hold an X or Z bit
    string port_names[PORTS] = '{"top_en", "top_en_b", "bp_en", "bp_en_b", "drv_en", "drv_en_b",
                                 "drv_p", "drv_n", "cmp_clk", "vcm_pd", "vcm_pd_b", "dout", "valid"};
    int    port_lsb[PORTS] = '{36, 35, 34, 33, 32, 31, 22, 13, 12, 11, 10, 1, 0};
    int    port_msb[PORTS] = '{36, 35, 34, 33, 32, 31, 30, 21, 12, 11, 10, 9, 0};

    function automatic bit port_unknown(logic [36:0] value, int port);
        for (int index = port_lsb[port]; index <= port_msb[port]; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                return 1;
        return 0;
    endfunction

    function automatic int unknown_count(logic [36:0] value);
        int count = 0;
        for (int port = 0; port < PORTS; port++)
            count += port_unknown(value, port);
        return count;
    endfunction

    function automatic string unknown_ports(logic [36:0] value);
        string names = "";
        string name;
        for (int port = 0; port < PORTS; port++)
            if (port_unknown(value, port)) begin
                name = port_names[port];
                names = {names, " ", name};
            end
        if (names == "")
            return "none";
        return names.substr(1, names.len() - 1);
    endfunction

    int    reset_unknowns = 0;
    bit    hold_differs = 0;
    int    phase_points;
    int    phase_unknowns;
    string power_up_first = "";
    string power_up_seen = "none";
    real   power_up_known = -1.0;
    int    power_up_edges = 0;
    int    power_up_known_edge = 0;

    task automatic check_known(string phase);
        int count = unknown_count(outputs);
        phase_points++;
        if (count > 0) begin
            phase_unknowns += count;
            reset_unknowns += count;
            $display("FAIL at %0.3f ns: %s: unknown %s", $realtime, phase, unknown_ports(outputs));
        end
    endtask

    // Check at once, then a quarter cycle after every edge
    task automatic watch(string phase, int cycles);
        phase_points = 0;
        phase_unknowns = 0;
        #1;
        check_known(phase);
        repeat (2 * cycles) begin
            @(clk);
            #(PERIOD / 4.0);
            check_known(phase);
        end
        $display("%s: %0d checkpoints, %0d unknown outputs", phase, phase_points, phase_unknowns);
    endtask

    // Follow the controller that never saw RST_N
    always @(posedge clk)
        if (!power_up_pd)
            power_up_edges++;

    always @(clk) begin
        #(PERIOD / 4.0);
        if (power_up_first == "")
            power_up_first = unknown_ports(power_up_outputs);
        if (power_up_pd)
            power_up_seen = unknown_ports(power_up_outputs);
        if (unknown_count(power_up_outputs) > 0)
            power_up_known = -1.0;
        else if (power_up_known < 0.0) begin
            power_up_known = $realtime;
            power_up_known_edge = power_up_edges;
        end
    end

    // Reset, power down and release at one rate
    // A duty-cycled rate watches a whole period after each release.
    task automatic run_sequence(logic [2:0] value);
        string at = $sformatf(" at RATE %0d", value);
        int    after = 30 + 12 * (1 << value);

        rate = value;

        // Reset with the clock running
        rst_n = 1'b0;
        watch({"in reset", at}, 3);
        rst_n = 1'b1;
        watch({"after reset", at}, after);

        // Power down and release
        #(0.3 * PERIOD);
        pd = 1'b1;
        watch({"PD asserted", at}, 5);
        pd = 1'b0;
        watch({"after PD release", at}, after);

        // Assert both and release both
        #(0.6 * PERIOD);
        pd = 1'b1;
        rst_n = 1'b0;
        watch({"PD and RST_N asserted", at}, 5);
        rst_n = 1'b1;
        watch({"RST_N released with PD high", at}, 3);
        pd = 1'b0;
        watch({"after PD and RST_N release", at}, after);
    endtask

    // Check the wake hold against the controller's own
    // A mismatch ends the run with an error after the figure line, because
    // it is not an unknown output.
    initial begin
        #1;
        if (dut.WAKE_HOLD != WAKE_HOLD) begin
            hold_differs = 1;
            $display("FAIL at %0.3f ns: the controller's WAKE_HOLD is %0d, the test expects %0d",
                     $realtime, dut.WAKE_HOLD, WAKE_HOLD);
        end
    end

    initial begin
        // Run the clock before any reset
        #(3.3 * PERIOD);
        $display("before reset: unknown %s, not counted", unknown_ports(outputs));

        // Run the sequence converting every frame, then duty-cycled
        run_sequence(3'd0);
        run_sequence(3'd3);

        // Release RST_N 2 ns before a rising edge with RATE moving
        rst_n = 1'b0;
        watch("in reset with RATE changing", 2);
        rate = 3'd6;
        @(posedge clk);
        #(PERIOD - 2.0);
        rst_n = 1'b1;
        #4.0;
        rate = 3'd1;
        watch("after reset with RATE changing", 60);

        // Report the controller that powered up with PD high
        $display("power-up with PD high and RST_N never asserted, not counted");
        $display("  unknown a quarter cycle after power-up: %s", power_up_first);
        $display("  unknown just before PD release: %s", power_up_seen);
        #(0.4 * PERIOD);
        power_up_pd = 1'b0;
        $display("  PD released at %0.3f ns", $realtime);
        repeat (30) @(posedge clk);
        #(PERIOD / 4.0);
        if (unknown_count(power_up_outputs) > 0)
            $display("  still unknown 30 cycles after release: %s", unknown_ports(power_up_outputs));
        else
            $display("  every output known from %0.3f ns, rising edge %0d after release (first VALID expected at %0d)",
                     power_up_known, power_up_known_edge, WAKE_HOLD + 14);

        $display("reset_unknowns = %0d", reset_unknowns);
        if (hold_differs)
            $fatal(1, "the wake hold differs from the controller's own");
        $finish;
    end

endmodule
