// sar_cal d_cosim wrapper

// ngspice can retry an analog step a fraction of a ns behind an event that
// Icarus has already passed, and the d_cosim shim reports any retry longer
// than one tick as an error. A 1 ns precision here and in sar_cal keeps
// the tick longer than such retries.
`timescale 1ns / 1ns

// Keep one input and one output vector, because d_cosim maps its node lists
// onto the ports in declaration order with the first node as the MSB.
module sar_cal_cosim (
    input  logic [3:0]  digital_in,
    output logic [10:0] digital_out
);

    sar_cal calibration (
        .clk       (digital_in[3]),
        .rst_n     (digital_in[2]),
        .core_ok   (digital_in[1]),
        .cmp_hi    (digital_in[0]),
        .trim      (digital_out[10:5]),
        .half_step (digital_out[4]),
        .pad_en    (digital_out[3]),
        .cmp_en    (digital_out[2]),
        .done      (digital_out[1]),
        .cal_err   (digital_out[0])
    );

endmodule
