// sar_cal with one input and one output vector, for ngspice d_cosim.

// The Icarus shim reports a time reversal when ngspice backs up by more than one tick after a
// rejected step, which it does by some ps after a CLK edge. A 1 ns tick keeps such backups inside
// one tick, and the logic's outputs still move within 1 ns of the CLK edge that clocks them.
`timescale 1ns / 1ns

module sar_cal_cosim (
    input  logic [3:0] din,     // clk, en, bias_ok, cmp
    output logic [7:0] dout     // trim[4:0], cal, int_reset, done
);

    sar_cal calibration (
        .clk(din[3]),
        .en(din[2]),
        .bias_ok(din[1]),
        .cmp(din[0]),
        .trim(dout[7:3]),
        .cal(dout[2]),
        .int_reset(dout[1]),
        .done(dout[0])
    );

endmodule
