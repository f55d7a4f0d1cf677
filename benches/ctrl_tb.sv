// ---------------------------------------------------------------------------
// ctrl_tb.sv    self-checking controller testbench with reset test
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  // complete conversions before and after a reset inside a conversion
  localparam int     FIRST_RUN  = 25;
  localparam int     SECOND_RUN = 15;
  localparam integer SEED       = 20260;

  localparam int     OUTPUTS       = 13;
  localparam longint CONVERSION_PS = 100_000;
  localparam int     START_EDGE    = 3;
  localparam int     CAPTURE_NS    = 60;

  // output bits, in the order of the co-simulation vector
  localparam int HOLD1    = 0;
  localparam int HOLD2    = 1;
  localparam int PHI_INT  = 2;
  localparam int SAMP_TOP = 3;
  localparam int SAMP_BOT = 4;
  localparam int CMP_CLK  = 5;
  localparam int STATE    = 6;
  localparam int DOUT_I   = 10;
  localparam int DOUT_Q   = 11;
  localparam int DVALID   = 12;

  // state 0001, every other output low
  localparam logic [12:0] RESET_LEVELS = 13'd1 << STATE;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        di    = 1'b0;
  logic        dq    = 1'b0;
  logic        hold1, hold2, phi_int, samp_top, samp_bot, cmp_clk;
  logic  [3:0] state;
  logic        dout_i, dout_q, dvalid;
  wire  [12:0] outputs = {dvalid, dout_q, dout_i, state, cmp_clk, samp_bot, samp_top, phi_int, hold2, hold1};

  ctrl controller (
    .clk      (clk),
    .rst_n    (rst_n),
    .di       (di),
    .dq       (dq),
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

  function automatic longint now_ps();
    return longint'($realtime * 1000.0);
  endfunction

  function automatic string output_name(input int index);
    case (index)
      HOLD1:    return "hold1";
      HOLD2:    return "hold2";
      PHI_INT:  return "phi_int";
      SAMP_TOP: return "samp_top";
      SAMP_BOT: return "samp_bot";
      CMP_CLK:  return "cmp_clk";
      DOUT_I:   return "dout_i";
      DOUT_Q:   return "dout_q";
      DVALID:   return "dvalid";
      default:  return $sformatf("state[%0d]", index - STATE);
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // 200 MHz clock rising at 2.5 ns, bits moving on its falling edges
  always #2.5 clk = ~clk;

  integer seed = SEED;

  always @(negedge clk) {di, dq} = 2'($random(seed));

  // ---------------------------------------------------------------------------
  // Output edges
  // ---------------------------------------------------------------------------
  longint      seen_time[$];
  int          seen_index[$];
  logic        seen_level[$];
  logic [12:0] previous = 'x;

  always @(outputs) begin
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== previous[index]) begin
        seen_time.push_back(now_ps());
        seen_index.push_back(index);
        seen_level.push_back(outputs[index]);
      end
    previous = outputs;
  end

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Phase levels of the timing table, at a time into the conversion (ns).
  function automatic logic table_level(input int index, input int at);
    case (index)
      HOLD1:    return at < 65;
      HOLD2:    return at < 55;
      PHI_INT:  return at < 40;
      SAMP_TOP: return at >= 45 && at < 55;
      SAMP_BOT: return at >= 45 && at < 60;
      CMP_CLK:  return at >= 45 && at < 55;
      DVALID:   return at >= 60 && at < 65;
      default:  return 1'bx;
    endcase
  endfunction

  longint      expected_time[$];
  int          expected_index[$];
  logic        expected_level[$];
  logic [12:0] expected = 'x;

  longint      starts[$];
  longint      resets[$];
  int          started;
  bit          converting;
  int          release_edges;
  longint      zero_ps;

  task automatic expect_levels(input logic [12:0] levels);
    for (int index = 0; index < OUTPUTS; index++)
      if (levels[index] !== expected[index]) begin
        expected_time.push_back(now_ps());
        expected_index.push_back(index);
        expected_level.push_back(levels[index]);
      end
    expected = levels;
  endtask

  always @(negedge rst_n) begin
    converting    = 0;
    release_edges = 0;
    resets.push_back(now_ps());
    expect_levels(RESET_LEVELS);
  end

  // Conversion n runs in swap state n mod 4 and starts 100n ns after the
  // third rising clk edge that follows the release of rst_n.
  always @(posedge clk)
    if (rst_n === 1'b1 && resets.size() > 0) begin
      if (!converting) begin
        release_edges++;
        if (release_edges == START_EDGE) begin
          converting = 1;
          zero_ps    = now_ps();
        end
      end
      if (converting) model_edge();
    end

  task automatic model_edge();
    longint      elapsed;
    int          number, at;
    logic [12:0] levels;

    elapsed = now_ps() - zero_ps;
    number  = int'(elapsed / CONVERSION_PS);
    at      = int'((elapsed % CONVERSION_PS) / 1000);
    levels  = expected;
    foreach (levels[index])
      if (index < STATE || index == DVALID) levels[index] = table_level(index, at);
    levels[STATE +: 4] = 4'b0001 << (number % 4);
    if (at == CAPTURE_NS) begin
      levels[DOUT_I] = di;
      levels[DOUT_Q] = dq;
    end
    if (at == 0) begin
      starts.push_back(now_ps());
      started++;
    end
    expect_levels(levels);
  endtask

  // ---------------------------------------------------------------------------
  // Recorded edges
  // ---------------------------------------------------------------------------
  function automatic logic level_at(input int index, input longint at, input bit inclusive);
    logic level = 1'bx;
    foreach (seen_time[k])
      if (seen_index[k] == index && (seen_time[k] < at || (inclusive && seen_time[k] == at)))
        level = seen_level[k];
    return level;
  endfunction

  function automatic logic [3:0] state_at(input longint at, input bit inclusive);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      state_at[bit_index] = level_at(STATE + bit_index, at, inclusive);
  endfunction

  function automatic bit one_hot(input logic [3:0] levels);
    return count_unknown(13'(levels)) == 0 && levels != 4'd0 && (levels & (levels - 4'd1)) == 4'd0;
  endfunction

  function automatic bit interrupted(input longint start);
    foreach (resets[k])
      if (resets[k] > start && resets[k] < start + CONVERSION_PS) return 1;
    return 0;
  endfunction

  function automatic bit is_reset(input longint at);
    foreach (resets[k])
      if (resets[k] == at) return 1;
    return 0;
  endfunction

  // latest conversion started no more than 100 ns before, or -1
  function automatic int conversion_of(input longint at);
    for (int k = starts.size() - 1; k >= 0; k--)
      if (starts[k] <= at) return at - starts[k] < CONVERSION_PS ? k : -1;
    return -1;
  endfunction

  function automatic string frame(input longint at);
    int number = conversion_of(at);
    if (number < 0) return "outside every conversion";
    return $sformatf("conversion %0d + %.3f ns", number, (at - starts[number]) / 1000.0);
  endfunction

  function automatic string edge_name(input logic level);
    case (level)
      1'b1:    return "rose";
      1'b0:    return "fell";
      1'bz:    return "went to z";
      default: return "went to x";
    endcase
  endfunction

  function automatic string edge_wanted(input logic level);
    case (level)
      1'b1:    return "a rise";
      1'b0:    return "a fall";
      1'bz:    return "a move to z";
      default: return "a move to x";
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Failures
  // ---------------------------------------------------------------------------
  longint failure_time[$];
  string  failure_text[$];

  task automatic fail(input longint at, input string name, input string text);
    failure_time.push_back(at);
    failure_text.push_back($sformatf("FAIL %0s at %.3f ns (%0s): %0s", name, at / 1000.0, frame(at), text));
  endtask

  // ---------------------------------------------------------------------------
  // Checks against the model
  // ---------------------------------------------------------------------------
  task automatic check_edges(input longint from_ps);
    bit matched[$];

    foreach (expected_time[k]) matched.push_back(0);
    foreach (seen_time[k])
      if (seen_time[k] >= from_ps) begin
        int found;
        found = -1;
        foreach (expected_time[j])
          if (found < 0 && !matched[j] && expected_index[j] == seen_index[k] && expected_time[j] == seen_time[k])
            found = j;
        if (found < 0)
          fail(seen_time[k], output_name(seen_index[k]), {edge_name(seen_level[k]), ", expected no edge"});
        else begin
          matched[found] = 1;
          if (expected_level[found] !== seen_level[k])
            fail(seen_time[k], output_name(seen_index[k]),
                 {edge_name(seen_level[k]), ", expected ", edge_wanted(expected_level[found])});
        end
      end
    foreach (expected_time[j])
      if (!matched[j])
        fail(expected_time[j], output_name(expected_index[j]),
             {"no edge, expected ", edge_wanted(expected_level[j])});
  endtask

  // ---------------------------------------------------------------------------
  // Rules
  // ---------------------------------------------------------------------------
  // The ringing and reset rows read the last 5 ns of integration and of
  // reset, so no output moves in 35 to 40 ns or 95 to 100 ns.
  task automatic check_quiet_windows();
    foreach (seen_time[k]) begin
      int     number;
      longint at;
      number = conversion_of(seen_time[k]);
      at     = number < 0 ? -1 : seen_time[k] - starts[number];
      if (at >= 35_000 && at < 40_000 || at >= 95_000)
        fail(seen_time[k], output_name(seen_index[k]),
             {edge_name(seen_level[k]), ", expected no edge in 35 to 40 ns or 95 to 100 ns"});
    end
  endtask

  // The drivers make each integrator's reset and pair connection from its
  // hold line with their own break-before-make, and enable the pairs of mode k
  // with hold and state[k]. At these outputs the two can only overlap through
  // the state, which must therefore stay one-hot and move only while both
  // holds are low, or on the instant they rise.
  task automatic check_swap_state(input longint from_ps);
    longint previous_instant = -1;
    foreach (seen_time[k])
      if (seen_time[k] > from_ps && seen_index[k] >= STATE && seen_index[k] < STATE + 4
          && seen_time[k] != previous_instant && !is_reset(seen_time[k])) begin
        longint     at;
        logic [3:0] old_state, new_state, rotated;

        at        = seen_time[k];
        old_state = state_at(at, 0);
        new_state = state_at(at, 1);
        rotated   = {old_state[2:0], old_state[3]};
        previous_instant = at;
        if (!one_hot(old_state) || !one_hot(new_state))
          fail(at, "state", $sformatf("moved from %b to %b, expected one-hot states", old_state, new_state));
        else if (new_state !== rotated)
          fail(at, "state", $sformatf("moved from %b to %b, expected %b", old_state, new_state, rotated));
        if (level_at(HOLD1, at, 0) !== 1'b0 || level_at(HOLD2, at, 0) !== 1'b0)
          fail(at, "state", $sformatf("moved with hold1 %b and hold2 %b, expected every pair open",
                                      level_at(HOLD1, at, 0), level_at(HOLD2, at, 0)));
      end
  endtask

  // Intervals that only touch count as an overlap, because phi and the plate
  // switches reach the network through driver paths of unrelated delay.
  longint interval_rises[$], interval_falls[$];

  task automatic high_intervals(input int index, input longint end_ps);
    logic level;

    level = 1'bx;
    interval_rises.delete();
    interval_falls.delete();
    foreach (seen_time[k])
      if (seen_index[k] == index) begin
        if (seen_level[k] === 1'b1 && level !== 1'b1) interval_rises.push_back(seen_time[k]);
        if (seen_level[k] !== 1'b1 && level === 1'b1) interval_falls.push_back(seen_time[k]);
        level = seen_level[k];
      end
    if (level === 1'b1) interval_falls.push_back(end_ps);
  endtask

  task automatic check_sampling(input longint end_ps);
    longint integrate_rises[$], integrate_falls[$];
    longint at;

    high_intervals(PHI_INT, end_ps);
    integrate_rises = interval_rises;
    integrate_falls = interval_falls;
    for (int index = SAMP_TOP; index <= SAMP_BOT; index++) begin
      high_intervals(index, end_ps);
      foreach (integrate_rises[j])
        foreach (interval_rises[k])
          if (interval_rises[k] <= integrate_falls[j] && integrate_rises[j] <= interval_falls[k]) begin
            at = interval_rises[k] > integrate_rises[j] ? interval_rises[k] : integrate_rises[j];
            fail(at, output_name(index),
                 $sformatf("high from %.3f to %.3f ns with phi_int high from %.3f to %.3f ns, expected no overlap",
                           interval_rises[k] / 1000.0, interval_falls[k] / 1000.0,
                           integrate_rises[j] / 1000.0, integrate_falls[j] / 1000.0));
          end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reset test
  // ---------------------------------------------------------------------------
  function automatic int count_unknown(input logic [12:0] levels);
    count_unknown = 0;
    foreach (levels[index])
      if (levels[index] !== 1'b0 && levels[index] !== 1'b1) count_unknown++;
  endfunction

  // An output counts once, from the first instant after the reset edge at
  // which it is x or z.
  function automatic int report_unknown(input longint reset_ps);
    report_unknown = 0;
    for (int index = 0; index < OUTPUTS; index++) begin
      longint first;
      logic   level;
      first = -1;
      level = level_at(index, reset_ps, 1);
      if (level !== 1'b0 && level !== 1'b1) first = reset_ps;
      foreach (seen_time[k])
        if (first < 0 && seen_index[k] == index && seen_time[k] > reset_ps
            && seen_level[k] !== 1'b0 && seen_level[k] !== 1'b1)
          first = seen_time[k];
      if (first >= 0) begin
        $display("UNKNOWN %0s at %.3f ns: %b after reset", output_name(index), first / 1000.0, level_at(index, first, 1));
        report_unknown++;
      end
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int unknown_before, unknown_after, complete;

  // A model that never reaches its last conversion stops the run here, before
  // the summary, so the run counts as failed.
  initial begin
    #20_000;
    $display("ctrl_tb: time limit at %.3f ns", $realtime);
    $finish(0);
  end

  initial begin
    longint end_ps, at;
    string  text;

    // Every register starts unknown. rst_n is asserted and released between
    // clock edges. The second assertion comes 52.1 ns into conversion 25, in
    // state 0010 with both holds and the sampling phases high, so the clear
    // reaches outputs that are high and lies outside the quiet windows.
    #6.3  unknown_before = count_unknown(outputs);
          rst_n = 1'b0;
    #14.8 rst_n = 1'b1;
    wait (started == FIRST_RUN + 1);
    #52.1 rst_n = 1'b0;
    #31.3 rst_n = 1'b1;
    wait (started == FIRST_RUN + SECOND_RUN + 2);
    #1;

    end_ps = now_ps();
    check_edges(resets[0]);
    check_quiet_windows();
    check_swap_state(resets[0]);
    check_sampling(end_ps);

    for (int pick = 0; pick < failure_time.size(); pick++) begin
      for (int k = pick + 1; k < failure_time.size(); k++)
        if (failure_time[k] < failure_time[pick]) begin
          at   = failure_time[k];
          text = failure_text[k];
          failure_time[k] = failure_time[pick];
          failure_text[k] = failure_text[pick];
          failure_time[pick] = at;
          failure_text[pick] = text;
        end
      $display("%0s", failure_text[pick]);
    end
    unknown_after = report_unknown(resets[0]);

    complete = 0;
    foreach (starts[k])
      if (starts[k] + CONVERSION_PS <= end_ps && !interrupted(starts[k])) complete++;

    $display("ctrl_tb: unknown before reset %0d", unknown_before);
    $display("ctrl_tb: conversions %0d", complete);
    $display("ctrl_tb: edges %0d", expected_time.size());
    $display("ctrl_tb: failures %0d", failure_time.size());
    $display("ctrl_tb: unknown outputs %0d", unknown_after);
    $display("ctrl_tb: end");
    $finish(0);
  end

endmodule
