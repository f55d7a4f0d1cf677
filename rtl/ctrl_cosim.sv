// ---------------------------------------------------------------------------
// ctrl_cosim.sv    controller wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Icarus shim does not keep the declared port order, so every signal
// travels in one input and one output vector. d_cosim lists each vector
// MSB first, so din[3] is the first d_cosim input and dout[12] the first
// d_cosim output.
//
// | din bit | d_cosim input | signal |
// |---------|---------------|--------|
// |       3 |             0 | dq     |
// |       2 |             1 | di     |
// |       1 |             2 | rst_n  |
// |       0 |             3 | clk    |
//
// | dout bit | d_cosim output | signal   |
// |----------|----------------|----------|
// |       12 |              0 | dvalid   |
// |       11 |              1 | dout_q   |
// |       10 |              2 | dout_i   |
// |        9 |              3 | state[3] |
// |        8 |              4 | state[2] |
// |        7 |              5 | state[1] |
// |        6 |              6 | state[0] |
// |        5 |              7 | cmp_clk  |
// |        4 |              8 | samp_bot |
// |        3 |              9 | samp_top |
// |        2 |             10 | phi_int  |
// |        1 |             11 | hold2    |
// |        0 |             12 | hold1    |

module ctrl_cosim (
  input  logic [3:0]  din,
  output logic [12:0] dout
);

  ctrl controller (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .di       (din[2]),
    .dq       (din[3]),
    .hold1    (dout[0]),
    .hold2    (dout[1]),
    .phi_int  (dout[2]),
    .samp_top (dout[3]),
    .samp_bot (dout[4]),
    .cmp_clk  (dout[5]),
    .state    (dout[9:6]),
    .dout_i   (dout[10]),
    .dout_q   (dout[11]),
    .dvalid   (dout[12])
  );

endmodule
