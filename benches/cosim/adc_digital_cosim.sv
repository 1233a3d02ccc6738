// ============================================================================
// adc_digital_cosim.sv: one-vector wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns/10ps

// The logic resolves time to 10 ps. When ngspice rejects a time step just after
// a clock edge it backs up by 1 to 5 ps, behind the time that Icarus has already
// reached; Icarus can't go back, and its shim reports a time reversal for any
// backup longer than one tick of the precision. A 10 ps tick makes such a
// backup part of one tick, which is far below any delay of the 50 ns clock.

// d_cosim lists the bits of each vector from the most significant down, so
// din[18] is the first node of the instance's input list.

module adc_digital_cosim (
    input  logic [18:0] din,
    output logic [18:0] dout
);

    adc_digital logic_core (
        .clk        (din[18]),
        .rst_n      (din[17]),
        .cal_skip   (din[16]),
        .trim_in    (din[15:11]),
        .s1a        (din[10]),
        .s1b        (din[9]),
        .s2a        (din[8]),
        .s2b        (din[7]),
        .s3a        (din[6]),
        .s3b        (din[5]),
        .s4a        (din[4]),
        .s4b        (din[3]),
        .f1         (din[2]),
        .f2         (din[1]),
        .f3         (din[0]),
        .code       (dout[18:13]),
        .code_valid (dout[12]),
        .trim       (dout[11:7]),
        .cal_en     (dout[6]),
        .cal_k      (dout[5:3]),
        .force_en   (dout[2]),
        .force_hi   (dout[1]),
        .cal_done   (dout[0])
    );

endmodule
