`timescale 1ns/1ps

// Self-checking test of runsar_sar against frames written by runsar/vectors.py
module tb_runsar_logic;

    localparam realtime HALF_PERIOD = 1000.0 / 24.0 / 2.0;
    localparam realtime PERIOD = 2.0 * HALF_PERIOD;
    localparam int MAX_FRAMES = 4000;
    localparam int FIELDS = 20;
    localparam int SHOWN = 30;

    // Fields of a vector line
    localparam int LEVEL = 0;
    localparam int TM = 1;
    localparam int TC = 2;
    localparam int GLITCH = 3;
    localparam int CODE = 4;
    localparam int DONE = 5;
    localparam int CMP = 6;
    localparam int TRIALS = 7;
    localparam int PD_CYCLE = 8;
    localparam int PD_ASSERT = 9;
    localparam int PD_CYCLES = 10;
    localparam int PD_RELEASE = 11;
    localparam int DAC0 = 12;

    localparam logic [7:0] RESET_CODE = 8'd0;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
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

    int vectors [MAX_FRAMES][FIELDS];
    int frame_count = 0;

    // Mismatch bookkeeping
    int frame_index = -1;
    int checks = 0;
    int mismatches = 0;
    int failed_frames = 0;
    bit frame_failed [-1:MAX_FRAMES - 1];

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            mismatches++;
            if (!frame_failed[frame_index]) begin
                frame_failed[frame_index] = 1'b1;
                failed_frames++;
            end
            if (mismatches <= SHOWN)
                $display("MISMATCH %0t frame %0d: %s", $realtime, frame_index, what);
        end
    endtask

    // Ideal comparator and SR latch, deciding on the held input
    // The input is in sixteenths of an LSB and a DAC code's level is
    // (code - 128) LSB, so the decision is exact.
    int level = 0;
    int held = 0;
    int comparisons = 0;

    always @(negedge sample)
        if (sample === 1'b0)
            held = level;

    always @(negedge clk)
        if (fire === 1'b1) begin
            if (frame_index >= 0 && comparisons < vectors[frame_index][TRIALS])
                check(dac === vectors[frame_index][DAC0 + comparisons][7:0],
                      $sformatf("comparison %0d at DAC %0d, model %0d", comparisons, dac,
                                vectors[frame_index][DAC0 + comparisons]));
            else
                check(1'b0, $sformatf("comparison %0d at DAC %0d, none expected", comparisons, dac));
            comparisons++;
            cmp <= #2 !$isunknown(dac) && held >= (int'(dac) - 128) * 16;
        end

    // Expected outputs, judged mid-cycle
    logic       expected_sample = 1'b1;
    logic       expected_fire = 1'b0;
    logic       expected_done = 1'b0;
    logic [7:0] expected_code = RESET_CODE;
    int         expected_dones = 0;
    int         dones = 0;
    bit         checking = 1'b0;

    always @(posedge done)
        dones++;

    always @(negedge clk)
        if (checking) begin
            check(sample === expected_sample, $sformatf("sample %b, expected %b", sample, expected_sample));
            check(fire === expected_fire, $sformatf("fire %b, expected %b", fire, expected_fire));
            check(done === expected_done, $sformatf("done %b, expected %b", done, expected_done));
            check(code === expected_code, $sformatf("code %0d, expected %0d", code, expected_code));
            check(cmp_out === cmp, $sformatf("cmp_out %b, cmp %b", cmp_out, cmp));

            // A missed or extra pulse is counted once, then the count follows
            check(dones == expected_dones, $sformatf("%0d DONE pulses, expected %0d", dones, expected_dones));
            expected_dones = dones;
        end

    always @(cmp, cmp_out)
        if (checking)
            #0.001 check(cmp_out === cmp, $sformatf("cmp_out %b after cmp changed to %b", cmp_out, cmp));

    // Tracking time, at least the four clocks from c11 to c3
    realtime track_start = 0.0;

    always @(posedge sample)
        track_start = $realtime;

    always @(negedge sample)
        if (checking)
            check($realtime - track_start > 4.0 * PERIOD - 0.01,
                  $sformatf("tracked for %.2f ns", $realtime - track_start));

    // Frame steps
    function automatic bit test_frame(input int index);
        return vectors[index][TM] != 0;
    endfunction

    task automatic load_inputs(input int index);
        if (index < frame_count) begin
            tm = vectors[index][TM][0];
            tc = vectors[index][TC][7:0];
            level = vectors[index][LEVEL];
        end
    endtask

    task automatic finish_frame(input int index);
        check(comparisons == vectors[index][TRIALS],
              $sformatf("%0d comparisons, expected %0d", comparisons, vectors[index][TRIALS]));
        if (vectors[index][CMP] >= 0)
            check(cmp === vectors[index][CMP][0] && cmp_out === vectors[index][CMP][0],
                  $sformatf("test comparison gave cmp %b, cmp_out %b, expected %0d", cmp, cmp_out,
                            vectors[index][CMP]));
    endtask

    task automatic power_down(input int index);
        realtime assert_delay = vectors[index][PD_ASSERT] / 1000.0;
        realtime release_delay = vectors[index][PD_RELEASE] / 1000.0;

        #(assert_delay) pd = 1'b1;
        expected_sample = 1'b1;
        expected_fire = 1'b0;
        expected_done = 1'b0;
        expected_code = RESET_CODE;
        #0.001;
        check(sample === 1'b1 && fire === 1'b0 && done === 1'b0 && code === RESET_CODE,
              $sformatf("at PD sample %b fire %b done %b code %0d", sample, fire, done, code));

        if (vectors[index][PD_CYCLES] == 0)
            #(release_delay - assert_delay - 0.001);
        else begin
            repeat (vectors[index][PD_CYCLES]) @(posedge clk);
            #(release_delay);
        end

        // TM for the first frame is registered at the third edge after release
        load_inputs(index + 1);
        pd = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    // One frame, from the c11 edge that starts it
    task automatic run_frame(input int index);
        int  cycle;
        bit  test = test_frame(index);

        for (int position = 0; position < 12; position++) begin
            cycle = (position + 11) % 12;
            @(posedge clk);

            if (position == 0) begin
                if (index > 0) begin
                    finish_frame(index - 1);
                    expected_code = vectors[index - 1][CODE][7:0];
                    expected_done = vectors[index - 1][DONE][0];
                    expected_dones += vectors[index - 1][DONE];
                end
                frame_index = index;
                comparisons = 0;
            end else
                expected_done = 1'b0;

            expected_sample = cycle < 3 || cycle > 10;
            expected_fire = test ? cycle == 3 : cycle >= 3 && cycle <= 10;

            if (vectors[index][PD_CYCLE] == cycle) begin
                power_down(index);
                return;
            end

            // TM and TC are registered only at c11 and c3, so upsets between do nothing
            @(negedge clk);
            if (vectors[index][GLITCH] != 0 && cycle == 5) begin
                tm = ~tm;
                tc = ~tc;
            end
            if (vectors[index][GLITCH] != 0 && cycle == 8)
                load_inputs(index);
            if (cycle == 10)
                load_inputs(index + 1);
        end
    endtask

    // Vector file
    task automatic read_vectors();
        string path;
        int    file;
        int    count;
        int    line [FIELDS];

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                            line[0], line[1], line[2], line[3], line[4], line[5], line[6], line[7],
                            line[8], line[9], line[10], line[11], line[12], line[13], line[14],
                            line[15], line[16], line[17], line[18], line[19]);
            if (count <= 0)
                break;
            if (count != FIELDS)
                $fatal(1, "%s line %0d has %0d fields", path, frame_count + 1, count);
            if (frame_count == MAX_FRAMES)
                $fatal(1, "%s has more than %0d frames", path, MAX_FRAMES);
            for (int field = 0; field < FIELDS; field++)
                vectors[frame_count][field] = line[field];
            frame_count++;
        end
        $fclose(file);
        if (frame_count == 0)
            $fatal(1, "%s holds no frame", path);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        read_vectors();

        // Power-down, then release into the first frame
        #1 pd = 1'b1;
        checking = 1'b1;
        repeat (4) @(posedge clk);
        load_inputs(0);
        #10 pd = 1'b0;
        repeat (2) @(posedge clk);

        for (int index = 0; index < frame_count; index++)
            run_frame(index);

        // The last frame's end
        @(posedge clk);
        finish_frame(frame_count - 1);
        expected_code = vectors[frame_count - 1][CODE][7:0];
        expected_done = vectors[frame_count - 1][DONE][0];
        expected_dones += vectors[frame_count - 1][DONE];
        expected_sample = 1'b1;
        expected_fire = 1'b0;
        @(negedge clk);
        @(posedge clk);
        checking = 1'b0;

        $display("logic_bench frames=%0d checks=%0d mismatches=%0d failed_frames=%0d",
                 frame_count, checks, mismatches, failed_frames);
        $finish(0);
    end

endmodule
