`timescale 1ns/1ps

// runsar_sar with one input and one output vector for ngspice d_cosim.
// The Icarus shim of d_cosim takes each node list MSB first, so the lists in
// benches/sar_io.inc read from bit 11 and bit 19 down.
//
// | Input bit | Signal  | Output bit | Signal   |
// |-----------|---------|------------|----------|
// | 11        | cmp     | 19         | fire     |
// | 10 to 3   | tc[7:0] | 18         | sample   |
// | 2         | tm      | 17 to 10   | dac[7:0] |
// | 1         | pd      | 9          | cmp_out  |
// | 0         | clk     | 8          | done     |
// |           |         | 7 to 0     | code[7:0]|

module runsar_sar_cosim (
    input  logic [11:0] inputs,
    output logic [19:0] outputs
);

    runsar_sar sar (
        .clk    (inputs[0]),
        .pd     (inputs[1]),
        .tm     (inputs[2]),
        .tc     (inputs[10:3]),
        .cmp    (inputs[11]),
        .code   (outputs[7:0]),
        .done   (outputs[8]),
        .cmp_out(outputs[9]),
        .dac    (outputs[17:10]),
        .sample (outputs[18]),
        .fire   (outputs[19])
    );

endmodule
