// ---------------------------------------------------------------------------
// ctrl.sv    phase, swap-state and bit controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       di,
  input  logic       dq,
  output logic       hold1,
  output logic       hold2,
  output logic       phi_int,
  output logic       samp_top,
  output logic       samp_bot,
  output logic       cmp_clk,
  output logic [3:0] state,
  output logic       dout_i,
  output logic       dout_q,
  output logic       dvalid
);

  localparam int unsigned LAST_SLOT = 19;

  // reset release
  // rst_n asserts asynchronously and is released through two flops, so the
  // first conversion (hold1, hold2 and phi_int rising) starts on the third
  // rising clk edge after rst_n rises.
  logic [1:0] release_sync;
  logic       run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // slot counter
  // The counter rests on the last slot while idle, so the first counted
  // slot is slot 0 of a conversion.
  logic [4:0] slot;
  logic [4:0] next_slot;

  assign next_slot = (slot == 5'(LAST_SLOT)) ? 5'd0 : slot + 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)   slot <= 5'(LAST_SLOT);
    else if (run) slot <= next_slot;

  // slot decode
  // Every output is a flop loaded from the slot that starts on the same
  // edge, so slot s drives the interval 5s to 5s+5 ns.
  //
  // | output    | rises (ns) | falls (ns) | high in slots |
  // |-----------|------------|------------|---------------|
  // | hold1     |          0 |         65 | 0 to 12       |
  // | hold2     |          0 |         55 | 0 to 10       |
  // | phi_int   |          0 |         40 | 0 to 7        |
  // | samp_top  |         45 |         55 | 9 and 10      |
  // | samp_bot  |         45 |         60 | 9 to 11       |
  // | cmp_clk   |         45 |         55 | 9 and 10      |
  // | dvalid    |         60 |         65 | 12            |
  //
  // dout_i and dout_q load at 60 ns (slot 12). The state advances on the
  // edge that starts the next conversion, while every pair is still open:
  // the drivers connect the pairs two gates after st has settled. Outputs
  // move on six edges only (0, 40, 45, 55, 60 and 65 ns), because every edge
  // instant costs the transistor-level run tens of time points. Both integrators
  // sample together and open their top plates before their bottom plates
  // and before int1's reset starts at 65 ns. No output moves on the edges at
  // 35 ns (slot 7) or 95 ns (slot 19). di and dq are taken 15 ns after the
  // strobe, when the SR latches have settled and 30 ns before they can
  // move again.

  localparam logic [4:0] CAPTURE_SLOT = 5'd12;

  logic phase_hold1, phase_hold2, phase_int;
  logic phase_samp_top, phase_samp_bot;
  logic phase_cmp;

  always_comb begin
    phase_hold1    = next_slot <= 5'd12;
    phase_hold2    = next_slot <= 5'd10;
    phase_int      = next_slot <= 5'd7;
    phase_samp_top = next_slot >= 5'd9 && next_slot <= 5'd10;
    phase_samp_bot = next_slot >= 5'd9 && next_slot <= 5'd11;
    phase_cmp      = next_slot >= 5'd9 && next_slot <= 5'd10;
  end

  // phase flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold1     <= 1'b0;
      hold2     <= 1'b0;
      phi_int   <= 1'b0;
      samp_top  <= 1'b0;
      samp_bot  <= 1'b0;
      cmp_clk   <= 1'b0;
    end else if (run) begin
      hold1     <= phase_hold1;
      hold2     <= phase_hold2;
      phi_int   <= phase_int;
      samp_top  <= phase_samp_top;
      samp_bot  <= phase_samp_bot;
      cmp_clk   <= phase_cmp;
    end

  // swap state
  // The first conversion keeps the reset state.
  logic started;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                       started <= 1'b0;
    else if (run && next_slot == 5'd0) started <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= 4'b0001;
    else if (run && started && next_slot == 5'd0)
      state <= {state[2:0], state[3]};

  // output bits
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout_i <= 1'b0;
      dout_q <= 1'b0;
      dvalid <= 1'b0;
    end else if (run) begin
      if (next_slot == CAPTURE_SLOT) begin
        dout_i <= di;
        dout_q <= dq;
      end
      dvalid <= next_slot == CAPTURE_SLOT;
    end

endmodule
