`timescale 1ns/1ps

// Unknown outputs of runsar_sar from power-up, around PD and after release
module tb_runsar_reset;

    localparam realtime HALF_PERIOD = 1000.0 / 24.0 / 2.0;
    localparam int OUTPUTS = 6;

    // PD resets every output register asynchronously and cmp_out is a wire,
    // so every output must be known this long after PD rises, with no clock.
    localparam realtime BOUND = 0.001;

    logic       clk = 1'b0;
    logic       pd;
    logic       tm = 1'b0;
    logic [7:0] tc = 8'h00;
    logic       cmp = 1'b0;
    logic [7:0] code;
    logic       done;
    logic       cmp_out;
    logic [7:0] dac;
    logic       sample;
    logic       fire;

    runsar_sar dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // Unknown outputs, each counted once and shown once a scenario
    string names [OUTPUTS] = '{"code", "done", "cmp_out", "dac", "sample", "fire"};
    bit    unknown [OUTPUTS];
    string shown_in [OUTPUTS];
    int    checks = 0;
    bit    armed = 1'b0;
    string scenario = "power-up";

    task automatic inspect(input string when);
        bit found [OUTPUTS];

        checks++;
        found[0] = $isunknown(code);
        found[1] = $isunknown(done);
        found[2] = $isunknown(cmp_out);
        found[3] = $isunknown(dac);
        found[4] = $isunknown(sample);
        found[5] = $isunknown(fire);
        for (int index = 0; index < OUTPUTS; index++)
            if (found[index]) begin
                unknown[index] = 1'b1;
                if (shown_in[index] != scenario) begin
                    shown_in[index] = scenario;
                    $display("UNKNOWN %0t %s, %s: %s", $realtime, scenario, when, names[index]);
                end
            end
    endtask

    always @(code, done, cmp_out, dac, sample, fire)
        if (armed)
            inspect("output changed");

    always @(clk)
        if (armed)
            #(HALF_PERIOD / 2) inspect("mid-phase");

    // Ideal comparator, so cmp stays known once the run is armed
    int level = 0;
    int held = 0;
    bit metastable = 1'b0;

    always @(negedge sample)
        held = level;

    always @(negedge clk)
        if (fire === 1'b1)
            cmp <= #2 metastable ? 1'bx : held >= (int'(dac) - 128) * 16;

    task automatic assert_pd(input string name);
        scenario = name;
        pd = 1'b1;
        #(BOUND);
        cmp = 1'b0;
        inspect("PD bound");
        armed = 1'b1;
    endtask

    task automatic release_pd(input int frames);
        @(negedge clk);
        #(HALF_PERIOD / 2) pd = 1'b0;
        repeat (3 + 12 * frames) @(posedge clk);
    endtask

    initial begin
        int total;

        $timeformat(-9, 3, " ns", 0);

        // Power-up: every register unknown, PD unknown until it rises with CLK high
        pd = 1'bx;
        #(5.0 * HALF_PERIOD + 7.0);
        cmp = 1'b0;
        assert_pd("power-up");
        repeat (5) @(posedge clk);

        // Release through normal frames and a test frame
        scenario = "after power-up";
        level = 700;
        release_pd(2);
        tm = 1'b1;
        tc = 8'd170;
        repeat (12) @(posedge clk);
        tm = 1'b0;
        level = -1500;
        repeat (24) @(posedge clk);

        // PD in c6 of a normal frame, CLK low
        repeat (7) @(posedge clk);
        #(HALF_PERIOD + 5.0);
        assert_pd("mid-frame");
        repeat (4) @(posedge clk);
        scenario = "after mid-frame PD";
        level = 5;
        release_pd(3);

        // PD in c8 with CLK high, after a metastable comparator has left the search unknown
        armed = 1'b0;
        metastable = 1'b1;
        repeat (9) @(posedge clk);
        metastable = 1'b0;
        #5.0;
        if (!$isunknown(dac))
            $display("note: the metastable comparator left the DAC known");
        assert_pd("mid-frame from unknown state");
        repeat (3) @(posedge clk);
        scenario = "after PD from unknown state";
        level = -3;
        release_pd(3);

        armed = 1'b0;
        total = 0;
        for (int index = 0; index < OUTPUTS; index++)
            total += unknown[index];
        $display("reset_bench checks=%0d unknown_outputs=%0d", checks, total);
        $finish(0);
    end

    initial begin
        #100us;
        $display("timeout");
        $finish(1);
    end

endmodule
