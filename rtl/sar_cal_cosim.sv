// sar_cal with one input and one output vector, for ngspice d_cosim.
`timescale 1ns / 1ps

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
