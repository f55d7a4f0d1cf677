// ---------------------------------------------------------------------------
// ctrl_cosim.sv    controller wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Icarus shim does not keep the declared port order, so every signal
// travels in one input and one output vector. d_cosim lists each vector
// MSB first, so din[3] is the first d_cosim input and dout[14] the first
// d_cosim output.
//
// | din bit | d_cosim input | signal |
// |---------|---------------|--------|
// |       3 |             0 | dq     |
// |       2 |             1 | di     |
// |       1 |             2 | rst_n  |
// |       0 |             3 | clk    |
//
// | dout bit | d_cosim output | signal    |
// |----------|----------------|-----------|
// |       14 |              0 | dvalid    |
// |       13 |              1 | dout_q    |
// |       12 |              2 | dout_i    |
// |       11 |              3 | state[3]  |
// |       10 |              4 | state[2]  |
// |        9 |              5 | state[1]  |
// |        8 |              6 | state[0]  |
// |        7 |              7 | cmp_clk   |
// |        6 |              8 | samp2_bot |
// |        5 |              9 | samp2_top |
// |        4 |             10 | samp1_bot |
// |        3 |             11 | samp1_top |
// |        2 |             12 | phi_int   |
// |        1 |             13 | hold2     |
// |        0 |             14 | hold1     |

module ctrl_cosim (
  input  logic [3:0]  din,
  output logic [14:0] dout
);

  ctrl controller (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .di        (din[2]),
    .dq        (din[3]),
    .hold1     (dout[0]),
    .hold2     (dout[1]),
    .phi_int   (dout[2]),
    .samp1_top (dout[3]),
    .samp1_bot (dout[4]),
    .samp2_top (dout[5]),
    .samp2_bot (dout[6]),
    .cmp_clk   (dout[7]),
    .state     (dout[11:8]),
    .dout_i    (dout[12]),
    .dout_q    (dout[13]),
    .dvalid    (dout[14])
  );

endmodule
