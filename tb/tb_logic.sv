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
  localparam int          SEARCH_STEPS  = 7;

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

  always @(negedge clk_word) begin
    word_count <= word_count + 1;
    if (agc_fail === 1'b1) fail_seen <= 1'b1;
    if (watch_fail && fail_seen && agc_fail !== 1'b1) fail_dropped <= 1'b1;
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

  task automatic train(input string name, input real amplitude, output bit ok);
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
    $display("%s_code = %0d", name, code);
    $display("%s_words = %0d", name, words);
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
    reg_write(T_START, BENCH_T_START);

    // within the start delay and the binary, linear and hold time-outs
    limit = (4 + 32 + 64 + 64) * 256;
    start = word_count;
    while (agc_fail !== 1'b1 && word_count - start < limit) @(negedge clk_word);
    words = word_count - start;
    check(name, agc_fail === 1'b1, $sformatf("agc_fail within %0d words (took %0d)", limit, words));
    check(name, agc_done !== 1'b1, "agc_done low at the failure");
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

  // Fixed input between two codes. The amplitude at which code c and c-1
  // each count half of the outer symbols is found by bisection under the
  // manual code, and the bracket is their geometric mean.
  task automatic case_bracket(input string name);
    bit          ok;
    int          upper, lower, count, code, state, last_step, polls, changed;
    bit          wanted, probing;
    real         low_v, high_v, middle_v, half_upper, half_lower, bracket;
    logic [15:0] value, minimum, maximum;
    longint      start, words;

    begin_case(name);
    train(name, 0.2, ok);
    if (!ok) return;
    upper = (trained_code == 0) ? 1 : trained_code;
    lower = upper - 1;
    reg_write(MANUAL_CODE, 16'(upper));
    reg_write(CTRL, CTRL_MANUAL);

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

    // counts of the pair at the bracket
    vppd = bracket;
    u_lane.set_vppd(vppd);
    reg_write(MANUAL_CODE, 16'(lower));
    window_count(512, count);
    $display("%s_count_lower = %0d", name, count);
    reg_write(MANUAL_CODE, 16'(upper));
    window_count(512, count);
    $display("%s_count_upper = %0d", name, count);

    // train at the bracket and hold
    reg_write(CTRL, 16'h0000);
    wait_trained(TRAIN_WORDS, ok, words);
    check(name, ok, $sformatf("trains at the bracket within %0d words", TRAIN_WORDS));
    if (!ok) return;
    read_status(code, state, last_step, wanted, probing);
    $display("%s_held_code = %0d", name, code);
    check(name, code == lower || code == upper,
          $sformatf("holds code %0d of the pair %0d, %0d", code, lower, upper));

    changed = 0;
    polls   = 0;
    start   = word_count;
    while (word_count - start < 30 * 512) begin
      wait_words(64);
      read_status(count, state, last_step, wanted, probing);
      polls++;
      if (!probing && count != code) changed++;
    end
    reg_read(HOLD_CHANGES, value);
    reg_read(HOLD_CODE_MIN, minimum);
    reg_read(HOLD_CODE_MAX, maximum);
    $display("%s_hold_changes = %0d", name, value);
    check(name, changed == 0, $sformatf("code read %0d times over 30 windows, %0d reads off the held code", polls, changed));
    check(name, value == 0 && minimum[3:0] == code && maximum[3:0] == code,
          $sformatf("HOLD_CHANGES %0d, held codes %0d to %0d", value, minimum[3:0], maximum[3:0]));
    check(name, !fail_seen, "no failure flagged");
  endtask

  // A triangle ramp of period 6 shows a swapped slice or a beat landing in
  // the next word, which a period of 4 would hide.
  task automatic case_ramp(input string name);
    int     fd, good, bad, offset, expected, match;
    longint start;
    int     triangle [6] = '{0, 1, 2, 3, 2, 1};

    begin_case(name);
    fd = $fopen("ramp_symbols.txt", "w");
    for (int i = 0; i < 6; i++) $fdisplay(fd, "%0d", triangle[i]);
    $fclose(fd);
    u_lane.load_symbols("ramp_symbols.txt");
    wait_words(200);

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

    u_lane.set_pattern_prbs();
    start = word_count;
    while (prbs_lock !== 1'b1 && word_count - start < 2000) @(negedge clk_word);
    check(name, prbs_lock === 1'b1, "PRBS lock again after the ramp");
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

    // every writable field, two patterns, T_START last and large
    for (int i = RW_COUNT - 1; i >= 1; i--) begin
      for (int p = 0; p < 2; p++) begin
        pattern = (p == 0) ? 16'hA5A5 : 16'h5A5A;
        reg_write(rw_addr[i], pattern);
        reg_read(rw_addr[i], value);
        check(name, value == (pattern & rw_mask[i]),
              $sformatf("register 0x%02h reads 0x%04h after writing 0x%04h", rw_addr[i], value, pattern));
      end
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
      "bracket":   case_bracket("bracket");
      "reset_mid": case_reset_mid("reset_mid");
      "registers": begin
        case_registers("registers");
        case_manual("manual");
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
