// ============================================================================
// tb_logic.sv : self-checking cases of rx_logic on the lane model
// ============================================================================

`timescale 1fs / 1fs

module tb_logic;

  // ==========================================================================
  // Register map
  // ==========================================================================

  localparam logic [5:0] CTRL          = 6'h00;
  localparam logic [5:0] MANUAL_CODE   = 6'h01;
  localparam logic [5:0] T_START       = 6'h02;
  localparam logic [5:0] TH_LOW        = 6'h05;
  localparam logic [5:0] TH_HIGH       = 6'h06;
  localparam logic [5:0] TH_LOW_HOLD   = 6'h07;
  localparam logic [5:0] STATUS        = 6'h10;
  localparam logic [5:0] BINARY_STEPS  = 6'h11;
  localparam logic [5:0] LINEAR_STEPS  = 6'h12;
  localparam logic [5:0] HOLD_CHANGES  = 6'h13;
  localparam logic [5:0] LAST_COUNT    = 6'h14;
  localparam logic [5:0] PRBS_ERRORS   = 6'h15;
  localparam logic [5:0] FAILURES      = 6'h16;
  localparam logic [5:0] HOLD_CODE_MIN = 6'h17;
  localparam logic [5:0] HOLD_CODE_MAX = 6'h18;
  localparam logic [5:0] PRBS_WORDS    = 6'h19;

  localparam logic [15:0] CTRL_RETRAIN = 16'h0001;
  localparam logic [15:0] CTRL_PROBE   = 16'h0002;
  localparam logic [15:0] CTRL_MANUAL  = 16'h0004;
  localparam logic [15:0] CTRL_CLEAR   = 16'h0008;
  localparam logic [15:0] CTRL_REFUSED = 16'h0010;

  localparam int STATE_START  = 0;
  localparam int STATE_BINARY = 1;
  localparam int STATE_LIVE   = 5;
  localparam int STATE_MANUAL = 7;

  localparam int STEP_UP   = 1;
  localparam int STEP_DOWN = 2;

  // rw registers: address, reset value, implemented bits
  localparam int RW_COUNT = 14;
  logic [5:0]  rw_addr  [RW_COUNT] = '{6'h00, 6'h01, 6'h02, 6'h03, 6'h04, 6'h05, 6'h06,
                                       6'h07, 6'h08, 6'h09, 6'h0A, 6'h0B, 6'h0C, 6'h0D};
  logic [15:0] rw_reset [RW_COUNT] = '{16'd0, 16'd8, 16'd1954, 16'd2, 16'd512, 16'd123,
                                       16'd3973, 16'd410, 16'd2048, 16'd4, 16'd32,
                                       16'd64, 16'd16, 16'd64};
  logic [15:0] rw_mask  [RW_COUNT] = '{16'h0004, 16'h000F, 16'hFFFF, 16'hFFFF, 16'hFFFF,
                                       16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF,
                                       16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF};

  // ==========================================================================
  // Bench settings
  // ==========================================================================
  // The model starts at its operating point, so training waits 4 units
  // (1024 words, 2 us) rather than the 1 ms that the coupling needs on chip.

  localparam logic [15:0] BENCH_T_START = 16'd4;
  localparam longint      TRAIN_WORDS   = 60000;
  localparam real         PROBE_DB      = 2.5;
  localparam int          CENTRE_SLACK  = 64;     // window-to-window count noise
  localparam int          SEARCH_STEPS  = 7;
  localparam int          BAND_STEPS    = 5;

  // Hold thresholds of the bracket case, a quarter of the window's outer
  // symbols either side of its centre
  localparam logic [15:0] BRACKET_TH_LOW_HOLD = 16'd1536;
  localparam logic [15:0] BRACKET_TH_HIGH     = 16'd2560;

  // words from the return of PRBS data to lock, and of the error-free run
  localparam int          RELOCK_WORDS  = 24;
  localparam int          CLEAN_WORDS   = 1024;

  // ==========================================================================
  // Lane
  // ==========================================================================

  `include "rx_lane_harness.svh"

  // ==========================================================================
  // Word clock monitor
  // ==========================================================================
  // Outputs are sampled on the falling edge of clk_word, half a word after
  // they change.

  longint word_count = 0;
  bit     fail_seen  = 1'b0;
  bit     fail_dropped = 1'b0;
  bit     watch_fail = 1'b0;
  bit     watch_done = 1'b0;
  bit     done_seen  = 1'b0;
  bit     watch_lock = 1'b0;
  bit     lock_seen  = 1'b0;

  always @(negedge clk_word) begin
    word_count <= word_count + 1;
    if (agc_fail === 1'b1) fail_seen <= 1'b1;
    if (watch_fail && fail_seen && agc_fail !== 1'b1) fail_dropped <= 1'b1;
    if (watch_done && agc_done !== 1'b0) done_seen <= 1'b1;
    if (watch_lock && prbs_lock !== 1'b0) lock_seen <= 1'b1;
  end

  task automatic wait_words(input longint count);
    repeat (count) @(negedge clk_word);
  endtask

  // ==========================================================================
  // Checks
  // ==========================================================================

  string case_names [$];
  int    case_failed [$];

  task automatic begin_case(input string name);
    case_names.push_back(name);
    case_failed.push_back(0);
  endtask

  task automatic check(input string name, input bit ok, input string what);
    $display("check %s: %s: %s", name, what, ok ? "ok" : "FAILED");
    foreach (case_names[i])
      if (case_names[i] == name && !ok) case_failed[i] = 1;
  endtask

  function automatic logic [14:0] thermometer(input int code);
    logic [14:0] bits;
    for (int i = 0; i < 15; i++) bits[i] = (i < code);
    return bits;
  endfunction

  function automatic int level_of(input logic [1:0] gray);
    case (gray)
      2'b00:   return 0;
      2'b01:   return 1;
      2'b11:   return 2;
      default: return 3;
    endcase
  endfunction

  // ==========================================================================
  // Lane control
  // ==========================================================================

  // The reset goes high first, so that its falling edge reaches every
  // asynchronous reset, and is released on a falling edge of clk_2g.
  task automatic reset_lane();
    @(posedge clk_2g);
    rst_n = 1'b0;
    repeat (16) @(posedge clk_2g);
    @(negedge clk_2g);
    rst_n = 1'b1;
  endtask

  task automatic wait_trained(input longint limit, output bit ok, output longint words);
    longint start;
    start = word_count;
    while (!(agc_done === 1'b1 && prbs_lock === 1'b1) && word_count - start < limit)
      @(negedge clk_word);
    words = word_count - start;
    ok    = (agc_done === 1'b1 && prbs_lock === 1'b1);
  endtask

  task automatic read_status(output int code, output int state, output int last_step,
                             output bit wanted, output bit probing);
    logic [15:0] status;
    reg_read(STATUS, status);
    code      = status[3:0];
    state     = status[7:4];
    probing   = status[11];
    wanted    = status[12];
    last_step = status[14:13];
  endtask

  // full-scale count of a whole window at a fixed input
  task automatic window_count(input int window, output int count);
    logic [15:0] value;
    wait_words(2 * window + 8);
    reg_read(LAST_COUNT, value);
    count = value;
  endtask

  // ==========================================================================
  // Training from reset
  // ==========================================================================

  int  trained_code = -1;
  int  trained_step = 0;
  real vppd = 0.2;

  // LABEL names the printed figures of a case that trains more than once
  task automatic train_as(input string name, input string label, input real amplitude,
                          output bit ok);
    longint      words;
    logic [15:0] value;
    int          code, state, last_step;
    bit          wanted, probing;

    vppd = amplitude;
    u_lane.set_vppd(vppd);
    reset_lane();
    reg_write(T_START, BENCH_T_START);
    wait_trained(TRAIN_WORDS, ok, words);
    check(name, ok, $sformatf("agc_done and prbs_lock within %0d words at %0d mVppd (took %0d)",
                              TRAIN_WORDS, $rtoi(amplitude * 1000.0 + 0.5), words));
    read_status(code, state, last_step, wanted, probing);
    trained_code = code;
    trained_step = last_step;
    $display("%s_code = %0d", label, code);
    $display("%s_words = %0d", label, words);
  endtask

  task automatic train(input string name, input real amplitude, output bit ok);
    train_as(name, name, amplitude, ok);
  endtask

  task automatic check_training(input string name);
    logic [15:0] value;
    int          code, state, last_step;
    bit          wanted, probing;

    reg_read(BINARY_STEPS, value);
    check(name, value == 4, $sformatf("binary steps %0d, four expected", value));
    $display("%s_binary_steps = %0d", name, value);
    reg_read(LINEAR_STEPS, value);
    check(name, value <= 3, $sformatf("linear steps %0d, at most three", value));
    $display("%s_linear_steps = %0d", name, value);
    reg_read(FAILURES, value);
    check(name, value == 0 && !fail_seen, $sformatf("no failure flagged (%0d failures)", value));
    read_status(code, state, last_step, wanted, probing);
    check(name, state == STATE_LIVE, $sformatf("training state %0d, live (5) expected", state));
    wait_words(4);
    check(name, vga_therm == thermometer(code),
          $sformatf("vga_therm %b is the thermometer of code %0d", vga_therm, code));
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  task automatic case_lock(input string name, input real amplitude);
    bit ok;
    begin_case(name);
    train(name, amplitude, ok);
    if (ok) check_training(name);
  endtask

  // 120 mVppd is below the range, so code 15 counts below TH_FAIL
  task automatic case_fail(input string name);
    longint      start, limit, words;
    logic [15:0] value;
    int          code, state, last_step, failures_first;
    bit          wanted, probing;

    begin_case(name);
    vppd = 0.12;
    u_lane.set_vppd(vppd);
    reset_lane();
    done_seen  = 1'b0;
    watch_done = 1'b1;
    reg_write(T_START, BENCH_T_START);

    // within the start delay and the binary, linear and hold time-outs
    // agc_done is latched from the release until agc_fail rises
    limit = (4 + 32 + 64 + 64) * 256;
    start = word_count;
    while (agc_fail !== 1'b1 && word_count - start < limit) @(negedge clk_word);
    watch_done = 1'b0;
    words = word_count - start;
    check(name, agc_fail === 1'b1, $sformatf("agc_fail within %0d words (took %0d)", limit, words));
    check(name, !done_seen, "agc_done low at every word from the release to the failure");
    $display("%s_done_seen = %0d", name, done_seen);
    $display("%s_fail_words = %0d", name, words);
    read_status(code, state, last_step, wanted, probing);
    check(name, code == 15, $sformatf("failed at code %0d, 15 expected", code));
    reg_read(FAILURES, value);
    failures_first = value;
    check(name, value == 1, $sformatf("FAILURES %0d after the first failure", value));

    // retry after T_START, agc_fail held
    watch_fail = 1'b1;
    start = word_count;
    limit = (4 + 32 + 64 + 8) * 256;
    do begin
      wait_words(64);
      reg_read(FAILURES, value);
    end while (value <= failures_first && word_count - start < limit);
    check(name, value >= 2, $sformatf("FAILURES rises to %0d on the retry", value));
    $display("%s_failures = %0d", name, value);
    check(name, !fail_dropped && agc_fail === 1'b1, "agc_fail stays set through the retry");
    reg_read(BINARY_STEPS, value);
    check(name, value == 4, $sformatf("the retry ran %0d binary steps, four expected", value));
    watch_fail = 1'b0;
  endtask

  real bracket_half_lower = 0.0;
  real bracket_half_upper = 0.0;
  int  bracket_lower_code = -1;

  // Fixed input between two codes. The amplitude at which code c and c-1
  // each count half of the outer symbols is found by bisection under the
  // manual code, and the bracket is their geometric mean. The outer level's
  // spread from intersymbol interference alone takes a code's count from
  // 10 % to 97 % of the outer symbols over about three codes, so no input
  // puts the pair across the reset values of TH_LOW_HOLD and TH_HIGH. The
  // case writes hold thresholds a quarter of the outer symbols either side of
  // the centre, so that the lower code counts below TH_LOW_HOLD and the upper
  // code above TH_HIGH, and hold wants to leave either code.
  task automatic case_bracket(input string name);
    bit          ok, straddled;
    int          upper, lower, count, count_lower, count_upper, code, state, last_step;
    int          polls, changed;
    bit          wanted, probing;
    real         low_v, high_v, middle_v, half_upper, half_lower, bracket;
    logic [15:0] value, changes_before, minimum, maximum;
    longint      start, words;

    begin_case(name);
    train(name, 0.2, ok);
    if (!ok) return;
    upper = (trained_code == 0) ? 1 : trained_code;
    lower = upper - 1;
    reg_write(MANUAL_CODE, 16'(upper));
    reg_write(CTRL, CTRL_MANUAL);
    reg_write(TH_LOW_HOLD, BRACKET_TH_LOW_HOLD);
    reg_write(TH_HIGH, BRACKET_TH_HIGH);
    reg_read(TH_LOW_HOLD, value);
    check(name, value == BRACKET_TH_LOW_HOLD, $sformatf("TH_LOW_HOLD reads %0d", value));
    reg_read(TH_HIGH, value);
    check(name, value == BRACKET_TH_HIGH, $sformatf("TH_HIGH reads %0d", value));

    for (int pass = 0; pass < 2; pass++) begin
      reg_write(MANUAL_CODE, 16'(pass == 0 ? upper : lower));
      low_v  = 0.08;
      high_v = 0.50;
      for (int i = 0; i < SEARCH_STEPS; i++) begin
        middle_v = $sqrt(low_v * high_v);
        u_lane.set_vppd(middle_v);
        window_count(512, count);
        if (count >= 2048) high_v = middle_v;
        else low_v = middle_v;
      end
      if (pass == 0) half_upper = $sqrt(low_v * high_v);
      else half_lower = $sqrt(low_v * high_v);
    end
    bracket = $sqrt(half_upper * half_lower);
    $display("%s_half_upper_uvppd = %0d", name, $rtoi(half_upper * 1.0e6));
    $display("%s_half_lower_uvppd = %0d", name, $rtoi(half_lower * 1.0e6));
    $display("%s_uvppd = %0d", name, $rtoi(bracket * 1.0e6));
    check(name, half_lower > half_upper, "the lower code needs the larger input");
    bracket_half_lower = half_lower;
    bracket_half_upper = half_upper;
    bracket_lower_code = lower;

    // counts of the pair at the bracket must straddle the hold thresholds
    vppd = bracket;
    u_lane.set_vppd(vppd);
    reg_write(MANUAL_CODE, 16'(lower));
    window_count(512, count_lower);
    $display("%s_count_lower = %0d", name, count_lower);
    reg_write(MANUAL_CODE, 16'(upper));
    window_count(512, count_upper);
    $display("%s_count_upper = %0d", name, count_upper);
    straddled = (count_lower < BRACKET_TH_LOW_HOLD) && (count_upper > BRACKET_TH_HIGH);
    check(name, straddled,
          $sformatf("code %0d counts %0d, below TH_LOW_HOLD %0d, and code %0d counts %0d, above TH_HIGH %0d",
                    lower, count_lower, BRACKET_TH_LOW_HOLD, upper, count_upper, BRACKET_TH_HIGH));
    if (!straddled) return;

    // train at the bracket and hold
    reg_write(CTRL, 16'h0000);
    wait_trained(TRAIN_WORDS, ok, words);
    check(name, ok, $sformatf("trains at the bracket within %0d words", TRAIN_WORDS));
    if (!ok) return;
    read_status(code, state, last_step, wanted, probing);
    $display("%s_held_code = %0d", name, code);
    check(name, code == lower || code == upper,
          $sformatf("holds code %0d of the pair %0d, %0d", code, lower, upper));
    check(name, (code == lower && last_step == STEP_DOWN) || (code == upper && last_step == STEP_UP),
          $sformatf("last step %0d recorded for code %0d of the pair", last_step, code));

    // live hold: every window wants to leave the code, against its last step
    reg_read(HOLD_CHANGES, changes_before);
    changed = 0;
    polls   = 0;
    start   = word_count;
    while (word_count - start < 30 * 512) begin
      wait_words(64);
      read_status(count, state, last_step, wanted, probing);
      polls++;
      if (probing || count != code) changed++;
    end
    reg_read(HOLD_CHANGES, value);
    reg_read(HOLD_CODE_MIN, minimum);
    reg_read(HOLD_CODE_MAX, maximum);
    $display("%s_hold_changes = %0d", name, value - changes_before);
    check(name, changed == 0,
          $sformatf("code read %0d times over 30 windows, %0d reads off the held code or probing",
                    polls, changed));
    check(name, value == changes_before && minimum[3:0] >= lower && maximum[3:0] <= upper,
          $sformatf("HOLD_CHANGES %0d to %0d, held codes %0d to %0d", changes_before, value,
                    minimum[3:0], maximum[3:0]));
    check(name, wanted, "a reversing step is pending");
    check(name, !fail_seen, "no failure flagged");
  endtask

  // A probe cut short by a change of state must return to the code it left
  // and count one held-code change. Live at the bracket a reversing step is
  // pending, so a probe request starts a probe, and a retrain request during
  // it moves training to the start state, where the code then stays.
  task automatic case_probe_cut(input string name);
    int          code, state, last_step, after;
    bit          wanted, probing;
    logic [15:0] changes_before, changes_after;
    longint      start;

    begin_case(name);
    read_status(code, state, last_step, wanted, probing);
    check(name, state == STATE_LIVE && wanted && !probing,
          $sformatf("live (state %0d) with a reversing step pending before the case", state));
    if (!(state == STATE_LIVE && wanted)) return;
    reg_read(HOLD_CHANGES, changes_before);
    reg_write(CTRL, CTRL_PROBE);
    start = word_count;
    do begin
      read_status(after, state, last_step, wanted, probing);
    end while (!probing && word_count - start < 4 * 512);
    check(name, probing && after != code, $sformatf("probe of code %0d running from code %0d", after, code));
    if (!probing) return;
    reg_write(CTRL, CTRL_RETRAIN);
    read_status(after, state, last_step, wanted, probing);
    reg_read(HOLD_CHANGES, changes_after);
    $display("%s_code_after = %0d", name, after);
    check(name, state == STATE_START && !probing && after == code,
          $sformatf("state %0d, code %0d after the retrain request, %0d held before the probe", state, after, code));
    check(name, changes_after == changes_before + 1,
          $sformatf("HOLD_CHANGES from %0d to %0d for the cut probe", changes_before, changes_after));
  endtask

  // Counts of a code and its neighbours under the manual code at the present
  // input. The held code must be the one that the weighted rule picks from
  // the pair that brackets the centre: the lower code only when its distance
  // from the centre is less than a third of the upper code's. Each count may
  // be CENTRE_SLACK off the counts that training saw.
  task automatic check_centring(input string name, input string label, input int code,
                                input int expected);
    int held_count, count, count_below, count_above, held_distance, other_distance;
    bit chosen;

    reg_write(MANUAL_CODE, 16'(code));
    reg_write(CTRL, CTRL_MANUAL);
    window_count(512, held_count);
    count_below = -1;
    count_above = -1;
    for (int neighbour = code - 1; neighbour <= code + 1; neighbour += 2) begin
      if (neighbour < 0 || neighbour > 15) continue;
      reg_write(MANUAL_CODE, 16'(neighbour));
      window_count(512, count);
      if (neighbour < code) count_below = count;
      else count_above = count;
    end
    reg_write(CTRL, 16'h0000);
    $display("%s_held_code = %0d", label, code);
    $display("%s_held_count = %0d", label, held_count);
    if (count_below >= 0) $display("%s_count_below = %0d", label, count_below);
    if (count_above >= 0) $display("%s_count_above = %0d", label, count_above);

    check(name, code == expected, $sformatf("holds code %0d, code %0d expected", code, expected));
    held_distance = (held_count > 2048) ? held_count - 2048 : 2048 - held_count;
    if (held_count < 2048) begin
      other_distance = (count_above > 2048) ? count_above - 2048 : 2048 - count_above;
      chosen = count_above > 2048 && 3 * held_distance < other_distance + 4 * CENTRE_SLACK;
      check(name, chosen,
            $sformatf("held code %0d counts %0d, code %0d above counts %0d: the lower code within a third of the upper code's distance from 2048",
                      code, held_count, code + 1, count_above));
    end else begin
      other_distance = (count_below > 2048) ? count_below - 2048 : 2048 - count_below;
      chosen = count_below >= 0 && count_below < 2048 &&
               held_distance <= 3 * other_distance + 4 * CENTRE_SLACK;
      check(name, chosen,
            $sformatf("held code %0d counts %0d, code %0d below counts %0d: the lower code not within a third of the upper code's distance from 2048",
                      code, held_count, code - 1, count_below));
    end
  endtask

  // Counts of the bracket case's pair under the manual code at AMPLITUDE
  task automatic pair_counts(input int lower, input real amplitude, output int count_lower,
                             output int count_upper);
    vppd = amplitude;
    u_lane.set_vppd(vppd);
    reg_write(CTRL, CTRL_MANUAL);
    reg_write(MANUAL_CODE, 16'(lower));
    window_count(512, count_lower);
    reg_write(MANUAL_CODE, 16'(lower + 1));
    window_count(512, count_upper);
    reg_write(CTRL, 16'h0000);
  endtask

  // Training holds the lower code of the pair that brackets the centre only
  // when its count lies within a third of the upper code's distance from the
  // centre. The case trains at two inputs on the bracket case's pair. Just
  // below the input at which the lower code counts half of the outer
  // symbols, the lower code is held. Between the bracket and that input lies
  // a band where the lower code's distance is between a third and once the
  // upper code's, and there the upper code is held although the lower code
  // lies nearer the centre. The band's input is found by bisection toward a
  // ratio of 1/sqrt(3), the middle of the band on a log scale.
  task automatic case_centring(input string name);
    bit  ok, in_band;
    int  code, state, last_step, lower, count_lower, count_upper, distance_lower, distance_upper;
    bit  wanted, probing;
    real low_v, high_v, middle_v;

    begin_case(name);
    check(name, bracket_half_lower > 0.0 && bracket_half_upper > 0.0 && bracket_lower_code >= 0,
          "input taken from the bracket case");
    if (bracket_half_lower <= 0.0 || bracket_half_upper <= 0.0 || bracket_lower_code < 0) return;
    lower = bracket_lower_code;

    // lower code well within a third
    train(name, bracket_half_lower / 1.01, ok);
    if (ok) begin
      read_status(code, state, last_step, wanted, probing);
      check_centring(name, name, code, lower);
    end

    // band between a third and once
    low_v  = $sqrt(bracket_half_upper * bracket_half_lower);
    high_v = bracket_half_lower;
    for (int i = 0; i < BAND_STEPS; i++) begin
      middle_v = $sqrt(low_v * high_v);
      pair_counts(lower, middle_v, count_lower, count_upper);
      distance_lower = 2048 - count_lower;
      distance_upper = count_upper - 2048;
      if (distance_lower > 0 && 3 * distance_lower * distance_lower > distance_upper * distance_upper)
        low_v = middle_v;
      else high_v = middle_v;
    end
    middle_v = $sqrt(low_v * high_v);
    pair_counts(lower, middle_v, count_lower, count_upper);
    distance_lower = 2048 - count_lower;
    distance_upper = count_upper - 2048;
    $display("%s_band_uvppd = %0d", name, $rtoi(middle_v * 1.0e6));
    $display("%s_band_count_lower = %0d", name, count_lower);
    $display("%s_band_count_upper = %0d", name, count_upper);
    in_band = distance_lower > 0 && distance_upper > 0 &&
              3 * distance_lower >= distance_upper + 4 * CENTRE_SLACK &&
              distance_lower + 2 * CENTRE_SLACK <= distance_upper;
    check(name, in_band,
          $sformatf("codes %0d and %0d count %0d and %0d: the lower code's distance from 2048 between a third and once the upper code's, with %0d counts of slack on each",
                    lower, lower + 1, count_lower, count_upper, CENTRE_SLACK));
    if (!in_band) return;
    train_as(name, {name, "_band"}, middle_v, ok);
    if (!ok) return;
    read_status(code, state, last_step, wanted, probing);
    check_centring(name, {name, "_band"}, code, lower + 1);
  endtask

  // A triangle ramp of period 6 shows a swapped slice or a beat landing in
  // the next word, which a period of 4 would hide. The ramp is no PRBS, so
  // the checker must drop lock on it, stay unlocked through it, relock on
  // the return of PRBS data and then count no errors.
  // PRBS lock must drop within 200 words, then is watched for staying low
  task automatic await_lock_loss(input string name, input string after, output longint start);
    longint drop_words;
    start = word_count;
    while (prbs_lock !== 1'b0 && word_count - start < 200) @(negedge clk_word);
    drop_words = word_count - start;
    $display("%s_drop_words = %0d", name, drop_words);
    check(name, prbs_lock === 1'b0, $sformatf("PRBS lock dropped %0d words %s", drop_words, after));
    lock_seen  = 1'b0;
    watch_lock = 1'b1;
  endtask

  task automatic case_ramp(input string name);
    int     fd, good, bad, offset, expected, match;
    longint start, relock_words;
    logic [15:0] value;
    int     triangle [6] = '{0, 1, 2, 3, 2, 1};

    begin_case(name);
    check(name, prbs_lock === 1'b1, "locked before the ramp");
    fd = $fopen("ramp_symbols.txt", "w");
    for (int i = 0; i < 6; i++) $fdisplay(fd, "%0d", triangle[i]);
    $fclose(fd);
    u_lane.load_symbols("ramp_symbols.txt");

    // loss of lock on the garbled words
    await_lock_loss(name, "into the ramp", start);
    while (word_count - start < 200) @(negedge clk_word);

    good     = 0;
    bad      = 0;
    expected = -1;
    start    = word_count;
    while (word_count - start < 600) begin
      @(negedge clk_word);
      if (word_valid !== 1'b1) begin
        bad++;
        continue;
      end
      offset = -1;
      for (int o = 0; o < 6 && offset < 0; o++) begin
        match = 1;
        for (int n = 0; n < 16; n++)
          if (level_of(word[2*n +: 2]) != triangle[(o + n) % 6]) match = 0;
        if (match != 0) offset = o;
      end
      if (offset < 0 || (expected >= 0 && offset != expected)) bad++;
      else good++;
      expected = (offset < 0) ? -1 : (offset + 16) % 6;
    end
    $display("%s_words = %0d", name, good + bad);
    $display("%s_bad_words = %0d", name, bad);
    check(name, bad == 0 && good >= 590,
          $sformatf("%0d words in order, %0d out of order or invalid", good, bad));

    // lock stays low through the ramp, then relocks on PRBS data
    u_lane.set_pattern_prbs();
    watch_lock = 1'b0;
    @(negedge clk_word);
    check(name, !lock_seen, "PRBS lock low at every word of the ramp after the loss");
    start = word_count;
    while (prbs_lock !== 1'b1 && word_count - start < 2000) @(negedge clk_word);
    relock_words = word_count - start;
    $display("%s_relock_words = %0d", name, relock_words);
    check(name, prbs_lock === 1'b1 && relock_words <= RELOCK_WORDS,
          $sformatf("PRBS lock again %0d words after the ramp, at most %0d", relock_words, RELOCK_WORDS));

    // no errors after a clear
    reg_write(CTRL, CTRL_CLEAR);
    wait_words(CLEAN_WORDS);
    reg_read(PRBS_ERRORS, value);
    $display("%s_errors_after_clear = %0d", name, value);
    check(name, value == 0 && prbs_lock === 1'b1,
          $sformatf("%0d errors in %0d words after the clear, lock %b", value, CLEAN_WORDS, prbs_lock));
  endtask

  // The lane's own noise errors would blur the exact count of injected
  // errors, so the source runs without noise and jitter from here until the
  // probe case.
  task automatic quiet_source(input bit quiet);
    u_lane.set_noise(!quiet);
    u_lane.set_jitter(!quiet);
  endtask

  task automatic case_prbs(input string name);
    logic [15:0] value;
    longint      start, elapsed;

    begin_case(name);
    quiet_source(1'b1);
    wait_words(64);
    check(name, prbs_lock === 1'b1, "locked before the case");
    reg_write(CTRL, CTRL_CLEAR);
    start = word_count;
    wait_words(1024);
    reg_read(PRBS_ERRORS, value);
    check(name, value == 0, $sformatf("%0d errors in 1024 words with no injection", value));

    for (int i = 0; i < 3; i++) begin
      u_lane.inject_error();
      wait_words(200);
    end
    reg_read(PRBS_ERRORS, value);
    $display("%s_errors_counted = %0d", name, value);
    check(name, value == 3, $sformatf("%0d errors counted for 3 injected", value));
    check(name, prbs_lock === 1'b1, "lock kept through single errors");
    reg_read(PRBS_WORDS, value);
    elapsed = word_count - start;
    check(name, value >= elapsed / 256 - 1 && value <= elapsed / 256,
          $sformatf("PRBS_WORDS %0d units after about %0d words", value, elapsed));
  endtask

  // Move the input against the last step: the held code must wait for a
  // probe request, then step.
  task automatic case_probe(input string name);
    int          code, state, last_step, after, moved;
    bit          wanted, probing;
    logic [15:0] changes_before, changes_after;
    real         factor;

    begin_case(name);
    quiet_source(1'b0);
    read_status(code, state, last_step, wanted, probing);
    reg_read(HOLD_CHANGES, changes_before);
    check(name, last_step == STEP_UP || last_step == STEP_DOWN,
          $sformatf("last step %0d recorded", last_step));
    factor = (last_step == STEP_UP) ? PROBE_DB : -PROBE_DB;
    u_lane.set_vppd(vppd * 10.0 ** (factor / 20.0));

    wait_words(7 * 512);
    read_status(after, state, last_step, wanted, probing);
    reg_read(HOLD_CHANGES, changes_after);
    check(name, after == code && changes_after == changes_before,
          $sformatf("code %0d held without a probe (was %0d)", after, code));
    check(name, wanted, "a reversing step is pending");

    reg_write(CTRL, CTRL_PROBE);
    wait_words(5 * 512);
    read_status(after, state, last_step, wanted, probing);
    reg_read(HOLD_CHANGES, changes_after);
    moved = (factor > 0.0) ? code - after : after - code;
    $display("%s_code_before = %0d", name, code);
    $display("%s_code_after = %0d", name, after);
    check(name, moved >= 1 && changes_after > changes_before,
          $sformatf("code moved from %0d to %0d after the probe request", code, after));
    u_lane.set_vppd(vppd);
  endtask

  task automatic case_retrain(input string name, input int code_before);
    int          code, state, last_step;
    bit          wanted, probing, ok;
    longint      words;

    begin_case(name);
    reg_write(CTRL, CTRL_RETRAIN);
    wait_words(2);
    read_status(code, state, last_step, wanted, probing);
    check(name, (state == STATE_START || state == STATE_BINARY) && agc_done !== 1'b1,
          $sformatf("state %0d and agc_done low after the request", state));
    wait_trained(TRAIN_WORDS, ok, words);
    check(name, ok, $sformatf("trains again within %0d words", TRAIN_WORDS));
    if (!ok) return;
    check_training(name);
    read_status(code, state, last_step, wanted, probing);
    check(name, code >= code_before - 1 && code <= code_before + 1,
          $sformatf("code %0d against %0d before", code, code_before));
  endtask

  task automatic case_reset_mid(input string name);
    logic [15:0] value;
    longint      start;
    bit          ok;
    longint      words;
    logic [5:0]  counters [6] = '{BINARY_STEPS, LINEAR_STEPS, HOLD_CHANGES, PRBS_ERRORS,
                                  FAILURES, PRBS_WORDS};

    begin_case(name);
    vppd = 0.2;
    u_lane.set_vppd(vppd);
    reset_lane();
    reg_write(T_START, BENCH_T_START);
    start = word_count;
    do begin
      wait_words(32);
      reg_read(BINARY_STEPS, value);
    end while (value < 2 && word_count - start < 20000);
    check(name, value >= 2, "reached the binary phase before the reset");

    reset_lane();
    wait_words(4);
    check(name, agc_done === 1'b0 && agc_fail === 1'b0 && prbs_lock === 1'b0,
          "status outputs low after reset");
    check(name, vga_therm == thermometer(8), $sformatf("vga_therm %b is code 8", vga_therm));
    for (int i = 0; i < RW_COUNT; i++) begin
      reg_read(rw_addr[i], value);
      check(name, value == rw_reset[i],
            $sformatf("register 0x%02h reads %0d, reset value %0d", rw_addr[i], value, rw_reset[i]));
    end
    reg_read(STATUS, value);
    check(name, value == 16'h0008, $sformatf("STATUS reads 0x%04h after reset", value));
    for (int i = 0; i < 6; i++) begin
      reg_read(counters[i], value);
      check(name, value == 0, $sformatf("register 0x%02h reads %0d after reset", counters[i], value));
    end

    reg_write(T_START, BENCH_T_START);
    wait_trained(TRAIN_WORDS, ok, words);
    check(name, ok, "trains after the reset");
    if (ok) check_training(name);
  endtask

  task automatic case_registers(input string name);
    logic [15:0] value, pattern, expected;
    logic [5:0]  read_only [10] = '{STATUS, BINARY_STEPS, LINEAR_STEPS, HOLD_CHANGES, LAST_COUNT,
                                    PRBS_ERRORS, FAILURES, HOLD_CODE_MIN, HOLD_CODE_MAX, PRBS_WORDS};
    logic [5:0]  unmapped [3] = '{6'h0E, 6'h1A, 6'h3F};

    begin_case(name);
    reset_lane();
    for (int i = 0; i < RW_COUNT; i++) begin
      reg_read(rw_addr[i], value);
      check(name, value == rw_reset[i],
            $sformatf("register 0x%02h reads %0d, reset value %0d", rw_addr[i], value, rw_reset[i]));
    end

    // read-only and unmapped addresses ignore writes
    for (int i = 0; i < 10; i++) begin
      if (read_only[i] == STATUS || read_only[i] == LAST_COUNT) continue;
      reg_write(read_only[i], 16'hFFFF);
      reg_read(read_only[i], value);
      expected = (read_only[i] == HOLD_CODE_MIN || read_only[i] == HOLD_CODE_MAX) ? 16'd8 : 16'd0;
      check(name, value == expected,
            $sformatf("read-only 0x%02h reads %0d after a write, %0d expected", read_only[i], value, expected));
    end
    for (int i = 0; i < 3; i++) begin
      reg_write(unmapped[i], 16'hFFFF);
      reg_read(unmapped[i], value);
      check(name, value == 0, $sformatf("unmapped 0x%02h reads %0d", unmapped[i], value));
    end

    // CTRL keeps only the manual enable
    reg_write(CTRL, 16'h000B);
    reg_read(CTRL, value);
    check(name, value == 16'h0000, $sformatf("CTRL reads 0x%04h after writing the requests", value));

    // every writable field, two patterns, T_START last and large; the
    // ordered thresholds follow
    for (int i = RW_COUNT - 1; i >= 1; i--) begin
      if (rw_addr[i] == TH_LOW || rw_addr[i] == TH_HIGH || rw_addr[i] == TH_LOW_HOLD) continue;
      for (int p = 0; p < 2; p++) begin
        pattern = (p == 0) ? 16'hA5A5 : 16'h5A5A;
        reg_write(rw_addr[i], pattern);
        reg_read(rw_addr[i], value);
        check(name, value == (pattern & rw_mask[i]),
              $sformatf("register 0x%02h reads 0x%04h after writing 0x%04h", rw_addr[i], value, pattern));
      end
    end
    case_threshold_order(name);
  endtask

  // TH_LOW below TH_LOW_HOLD below TH_HIGH: both patterns in every field
  // through writes that keep the order, then each way of breaking it
  task automatic case_threshold_order(input string name);
    logic [15:0] value;
    logic [5:0]  order_addr  [9] = '{TH_HIGH, TH_LOW_HOLD, TH_LOW, TH_LOW, TH_LOW_HOLD, TH_LOW,
                                     TH_LOW_HOLD, TH_LOW_HOLD, TH_HIGH};
    logic [15:0] order_value [9] = '{16'hFFFF, 16'hFFFE, 16'hA5A5, 16'h5A5A, 16'hA5A5, 16'h0001,
                                     16'h5A5A, 16'h0002, 16'hA5A5};
    logic [5:0]  refused_addr  [4] = '{TH_LOW_HOLD, TH_LOW_HOLD, TH_HIGH, TH_LOW};
    logic [15:0] refused_value [4] = '{16'hA5A5, 16'h0001, 16'h0002, 16'h0002};
    logic [15:0] previous;

    reg_read(STATUS, value);
    check(name, value[15] == 1'b0, "no refused write flagged before the order writes");
    for (int i = 0; i < 9; i++) begin
      reg_write(order_addr[i], order_value[i]);
      reg_read(order_addr[i], value);
      check(name, value == order_value[i],
            $sformatf("ordered write of 0x%04h to 0x%02h reads 0x%04h", order_value[i], order_addr[i], value));
    end
    reg_write(TH_HIGH, 16'h5A5A);
    reg_read(TH_HIGH, value);
    check(name, value == 16'h5A5A, $sformatf("TH_HIGH reads 0x%04h after writing 0x5A5A", value));
    reg_read(STATUS, value);
    check(name, value[15] == 1'b0, "no refused write flagged after the ordered writes");

    // TH_LOW 1, TH_LOW_HOLD 2, TH_HIGH 0x5A5A: equal or crossing values
    for (int i = 0; i < 4; i++) begin
      reg_read(refused_addr[i], previous);
      reg_write(refused_addr[i], refused_value[i]);
      reg_read(refused_addr[i], value);
      check(name, value == previous,
            $sformatf("write of 0x%04h to 0x%02h refused, reads 0x%04h", refused_value[i],
                      refused_addr[i], value));
      reg_read(STATUS, value);
      check(name, value[15] == 1'b1, $sformatf("STATUS bit 15 set by the refused write %0d", i));
      reg_write(CTRL, CTRL_REFUSED);
      reg_read(STATUS, value);
      check(name, value[15] == 1'b0, "STATUS bit 15 cleared by CTRL bit 4");
    end
  endtask

  task automatic case_manual(input string name);
    int          code, state, last_step;
    bit          wanted, probing;
    int          codes [4] = '{3, 12, 0, 15};

    begin_case(name);
    reset_lane();
    reg_write(CTRL, CTRL_MANUAL);
    for (int i = 0; i < 4; i++) begin
      reg_write(MANUAL_CODE, 16'(codes[i]));
      wait_words(4);
      read_status(code, state, last_step, wanted, probing);
      check(name, code == codes[i] && state == STATE_MANUAL && vga_therm == thermometer(codes[i]),
            $sformatf("manual code %0d gives code %0d, state %0d, vga_therm %b",
                      codes[i], code, state, vga_therm));
    end
    reg_write(CTRL, 16'h0000);
    wait_words(2);
    read_status(code, state, last_step, wanted, probing);
    check(name, state == STATE_START, $sformatf("state %0d after leaving the manual code", state));
  endtask

  // Every latch low gives all-zero words, which obey the PRBS7 recurrence.
  // The checker must neither lock on them nor stay locked when the stream
  // goes all zero.
  task automatic case_prbs_zero(input string name);
    longint start;

    begin_case(name);
    reset_lane();
    vppd = 0.2;
    u_lane.set_vppd(vppd);
    u_lane.set_pattern_prbs();
    reg_write(MANUAL_CODE, 16'd12);
    reg_write(CTRL, CTRL_MANUAL);
    force u_lane.slice_therm = 28'd0;
    wait_words(8);
    lock_seen  = 1'b0;
    watch_lock = 1'b1;
    wait_words(1024);
    watch_lock = 1'b0;
    check(name, word_valid === 1'b1 && word === 32'd0, $sformatf("word %h with every latch low", word));
    check(name, !lock_seen, "PRBS lock low at every word of 1024 with every latch low");

    // lock on PRBS data, then every latch low again
    release u_lane.slice_therm;
    start = word_count;
    while (prbs_lock !== 1'b1 && word_count - start < 2000) @(negedge clk_word);
    check(name, prbs_lock === 1'b1, "PRBS lock on PRBS data under the manual code");
    force u_lane.slice_therm = 28'd0;
    await_lock_loss(name, "after the latches went low", start);
    wait_words(1024);
    watch_lock = 1'b0;
    check(name, !lock_seen, "PRBS lock low at every word of 1024 after the drop");
    release u_lane.slice_therm;
    reg_write(CTRL, 16'h0000);
  endtask

  // ==========================================================================
  // Runs
  // ==========================================================================

  string run_name;

  initial begin : run_cases
    bit ok;
    int code;

    if (!$value$plusargs("run=%s", run_name)) $fatal(1, "tb_logic: +run=NAME is required");
    @(posedge clk_2g);

    case (run_name)
      "main": begin
        case_lock("lock_200", 0.2);
        code = trained_code;
        case_prbs("prbs");
        case_ramp("ramp");
        case_probe("probe");
        case_retrain("retrain", code);
      end
      "lock_800":  case_lock("lock_800", 0.8);
      "fail_120":  case_fail("fail_120");
      "bracket": begin
        case_bracket("bracket");
        case_probe_cut("probe_cut");
        case_centring("centring");
      end
      "reset_mid": case_reset_mid("reset_mid");
      "registers": begin
        case_registers("registers");
        case_manual("manual");
        case_prbs_zero("prbs_zero");
      end
      default: $fatal(1, "tb_logic: unknown run %s", run_name);
    endcase

    foreach (case_names[i])
      $display("case_%s = %0d", case_names[i], case_failed[i]);
    $display("words = %0d", word_count);
    $display("model_complete = 1");
    $finish;
  end

endmodule
