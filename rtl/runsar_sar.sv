`timescale 1ns/1ps

// SAR controller of runsar. A frame is twelve clock periods: the input is
// tracked in c11 to c2, sampled at the c3 edge, and resolved MSB first over
// c3 to c10, with CODE and a one-clock DONE at the c11 edge. A test-mode frame
// drives TC onto the DAC at c3 and fires the comparator once. PD is the only
// reset: it forces tracking at once and closes a root clock gate, so in
// power-down that gate is the only cell the free-running clock reaches. Behind
// it a two-flop synchroniser releases PD and opens a second gate, which passes
// the third clock edge after release to the frame logic.

module runsar_sar (
    input  logic       clk,
    input  logic       pd,
    input  logic       tm,
    input  logic [7:0] tc,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       done,
    output logic       cmp_out,
    output logic [7:0] dac,
    output logic       sample,
    output logic       fire
);

    localparam logic [3:0] FIRST_TRIAL = 4'd3;
    localparam logic [3:0] LAST_TRIAL = 4'd10;
    localparam logic [3:0] LAST_CYCLE = 4'd11;

    logic       awake_clk;
    logic       pd_meta;
    logic       pd_sync;
    logic       gated_clk;
    logic [3:0] cycle;
    logic       test_frame;
    logic [7:0] trial;
    logic [7:0] decided;

    // Comparator bit, no register
    assign cmp_out = cmp;

    // Root clock gate
    // PD can fall just before a rising CLK edge while the gate's latch is
    // still transparent, so the first awake_clk pulse may be a runt or late.
    // That pulse reaches only the synchroniser, which resolves it like any
    // PD release, and the frame gate, whose enable stays low until pd_sync
    // falls at least a clock later.
    runsar_clock_gate root_gate (
        .clk      (clk),
        .enable   (~pd),
        .gated_clk(awake_clk)
    );

    // PD release synchroniser
    always_ff @(posedge awake_clk or posedge pd)
        if (pd) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end

    // Frame clock gate
    runsar_clock_gate clock_gate (
        .clk      (awake_clk),
        .enable   (~pd_sync),
        .gated_clk(gated_clk)
    );

    // Bit under trial in this cycle
    assign trial = (cycle >= FIRST_TRIAL && cycle <= LAST_TRIAL) ? 8'h80 >> (cycle - FIRST_TRIAL) : 8'h00;
    assign decided = cmp ? dac : dac & ~trial;

    // Frame counter and search
    // PD leaves the counter in c10 and marks the frame as a test frame, so the
    // first edge after release is an ordinary c11 edge that registers TM but
    // neither updates CODE nor pulses DONE.
    always_ff @(posedge gated_clk or posedge pd)
        if (pd) begin
            cycle      <= LAST_TRIAL;
            test_frame <= 1'b1;
            code       <= 8'h00;
            done       <= 1'b0;
            dac        <= 8'h00;
            sample     <= 1'b1;
            fire       <= 1'b0;
        end else begin
            cycle <= (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
            done  <= 1'b0;

            if (cycle == FIRST_TRIAL - 4'd1) begin
                sample <= 1'b0;
                fire   <= 1'b1;
                dac    <= test_frame ? tc : 8'h80;
            end else if (cycle == FIRST_TRIAL && test_frame) begin
                fire <= 1'b0;
            end else if (cycle >= FIRST_TRIAL && cycle < LAST_TRIAL && !test_frame) begin
                dac <= decided | (trial >> 1);
            end else if (cycle == LAST_TRIAL) begin
                sample     <= 1'b1;
                fire       <= 1'b0;
                test_frame <= tm;
                if (!test_frame) begin
                    code <= decided;
                    done <= 1'b1;
                end
            end
        end

endmodule

// Glitch-free clock gate, the function of the kit's sg13g2_lgcp_1
module runsar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;

endmodule
