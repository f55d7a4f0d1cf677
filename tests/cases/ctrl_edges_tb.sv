// ---------------------------------------------------------------------------
// ctrl_edges_tb.sv    prints every controller output change
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_edges_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       hold1, hold2, phi_int, samp_top, samp_bot, cmp_clk;
  logic [3:0] state;
  logic       dout_i, dout_q, dvalid;

  ctrl controller (
    .clk      (clk),
    .rst_n    (rst_n),
    .di       (1'b0),
    .dq       (1'b0),
    .hold1    (hold1),
    .hold2    (hold2),
    .phi_int  (phi_int),
    .samp_top (samp_top),
    .samp_bot (samp_bot),
    .cmp_clk  (cmp_clk),
    .state    (state),
    .dout_i   (dout_i),
    .dout_q   (dout_q),
    .dvalid   (dvalid)
  );

  // 200 MHz clock, reset released between edges
  always #2.5 clk = ~clk;

  initial begin
    #11 rst_n = 1'b1;
    #1500 $finish;
  end

  // time in ps, then hold1 hold2 phi_int samp_top samp_bot cmp_clk st0 st1 st2 st3
  always @(hold1, hold2, phi_int, samp_top, samp_bot, cmp_clk, state)
    $display("%0.0f %b %b %b %b %b %b %b %b %b %b", $realtime * 1000.0, hold1, hold2, phi_int, samp_top, samp_bot,
             cmp_clk, state[0], state[1], state[2], state[3]);

endmodule
