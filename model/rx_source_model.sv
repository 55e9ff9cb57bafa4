// ============================================================================
// rx_source_model.sv : PAM4 bench source with noise and jitter
// ============================================================================

`timescale 1fs / 1fs

module rx_source_model (
  input  logic   step_clk_i,
  input  longint step_i,
  input  int     cycle_i,
  output real    source_v_o,
  output real    pad_noise_v_o
);

  import rx_model_params_pkg::*;
  import rx_model_random_pkg::*;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real UI_S              = 125.0e-12;
  localparam real EDGE_S            = 25.0e-12;
  localparam int  NOISE_DRAW_STEPS  = 10;           // 16 GS/s
  localparam int  MAX_FILE_SYMBOLS  = 65536;

  localparam int  PATTERN_PRBS      = 0;
  localparam int  PATTERN_RAMP      = 1;
  localparam int  PATTERN_FILE      = 2;

  // Linear interpolation between draws keeps 2/3 of the draws' variance on
  // average, so the draws are scaled up to give the stated rms waveform.
  localparam real NOISE_DRAW_SCALE  = 1.224744871391589;  // sqrt(3/2)

  // ==========================================================================
  // Settings
  // ==========================================================================

  real    vppd                  = 0.2;
  int     pattern               = PATTERN_PRBS;
  bit     noise_on              = 1'b1;
  real    noise_rms_v           = 2.0e-3;
  bit     jitter_on             = 1'b1;
  real    jitter_rms_s          = 1.0e-12;
  real    drift_peak_db         = 0.0;
  longint drift_period_symbols  = 0;
  int     file_symbols [0:MAX_FILE_SYMBOLS-1];
  int     file_count            = 0;

  // ==========================================================================
  // State
  // ==========================================================================

  logic [6:0]      prbs_q = 7'h7F;
  longint unsigned noise_state;
  longint unsigned jitter_state;
  bit              error_pending;
  longint          errors_injected;
  longint          last_error_symbol = -1;
  longint          symbols_made      = 0;
  longint          last_step         = -1;

  // symbols n-2, n-1, n and n+1, edge starts relative to the start of symbol n
  real level  [0:3];
  real edge_s [0:3];
  real noise_now_v, noise_next_v;

  initial begin
    noise_state  = stream_state(64'd1, STREAM_NOISE);
    jitter_state = stream_state(64'd1, STREAM_JITTER);
    for (int m = 0; m < 4; m++) begin
      level[m]  = 0.0;
      edge_s[m] = (m - 3) * UI_S;
    end
  end

  // ==========================================================================
  // Harness interface
  // ==========================================================================

  task automatic set_seed(input longint unsigned seed);
    noise_state  = stream_state(seed, STREAM_NOISE);
    jitter_state = stream_state(seed, STREAM_JITTER);
  endtask

  task automatic set_vppd(input real value);
    if (!(value >= 0.0 && value < 10.0)) $fatal(1, "source: vppd %g out of range", value);
    vppd = value;
  endtask

  task automatic set_pattern_prbs();
    pattern = PATTERN_PRBS;
  endtask

  task automatic set_pattern_ramp();
    pattern = PATTERN_RAMP;
  endtask

  task automatic load_symbols(input string path);
    int    fd, fields, symbol, line_number;
    string line, text;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "source: cannot open symbol file %s", path);
    file_count  = 0;
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      text = "";
      if ($sscanf(line, "%s", text) < 1 || text.len() == 0) continue;
      if (text.len() != 1 || text[0] < "0" || text[0] > "3")
        $fatal(1, "%s:%0d: symbol must be 0..3, got %s", path, line_number, text);
      if (file_count >= MAX_FILE_SYMBOLS)
        $fatal(1, "%s: more than %0d symbols", path, MAX_FILE_SYMBOLS);
      symbol = int'(text[0]) - int'("0");
      file_symbols[file_count] = symbol;
      file_count++;
    end
    $fclose(fd);
    if (file_count == 0) $fatal(1, "%s: no symbols", path);
    pattern = PATTERN_FILE;
  endtask

  task automatic set_noise(input bit on);
    noise_on = on;
  endtask

  task automatic set_jitter(input bit on);
    jitter_on = on;
  endtask

  task automatic set_drift(input real peak_db, input longint period_symbols);
    if (period_symbols < 0) $fatal(1, "source: negative drift period");
    drift_peak_db        = peak_db;
    drift_period_symbols = period_symbols;
  endtask

  task automatic inject_error();
    error_pending = 1'b1;
  endtask

  // ==========================================================================
  // Symbols
  // ==========================================================================

  function automatic int gray_level(input bit msb, input bit lsb);
    case ({msb, lsb})
      2'b00:   return 0;
      2'b01:   return 1;
      2'b11:   return 2;
      default: return 3;
    endcase
  endfunction

  function automatic bit prbs_bit();
    bit feedback;
    feedback = prbs_q[6] ^ prbs_q[5];
    prbs_q   = {prbs_q[5:0], feedback};
    return feedback;
  endfunction

  function automatic real drift_factor(input longint n);
    if (drift_period_symbols == 0 || drift_peak_db == 0.0) return 1.0;
    return $pow(10.0, drift_peak_db / 20.0
                * $sin(6.283185307179586 * real'(n % drift_period_symbols)
                       / real'(drift_period_symbols)));
  endfunction

  task automatic next_level(input longint n, output real value);
    int symbol;
    bit msb, lsb;
    case (pattern)
      PATTERN_RAMP: symbol = int'(n % 4);
      PATTERN_FILE: symbol = file_symbols[int'(n % longint'(file_count))];
      default: begin
        msb    = prbs_bit();
        lsb    = prbs_bit();
        symbol = gray_level(msb, lsb);
      end
    endcase

    // injected error: the neighbouring level, one bit in the Gray code
    if (error_pending) begin
      symbol            = symbol ^ 1;
      error_pending     = 1'b0;
      errors_injected++;
      last_error_symbol = n;
    end

    // vppd is the swing into a matched 100 ohm load, as the specification
    // gives the input, so the open-circuit source behind the 50 ohm legs has
    // its outer levels at +-vppd
    value = (real'(symbol) - 1.5) / 1.5 * vppd * drift_factor(n);
    symbols_made++;
  endtask

  task automatic next_edge(output real start_s);
    real draw;
    draw_gaussian(jitter_state, draw);
    start_s = jitter_on ? draw * jitter_rms_s : 0.0;
    if (start_s > 50.0e-12 || start_s < -50.0e-12) $fatal(1, "source: edge jitter %g s", start_s);
    start_s += UI_S;
  endtask

  function automatic real ramp(input real x);
    return (x <= 0.0) ? 0.0 : (x >= 1.0) ? 1.0 : x;
  endfunction

  // ==========================================================================
  // Step
  // ==========================================================================

  longint symbol_index;
  int     symbol_step, noise_step;
  real    time_s, value_v, noise_v, draw;

  always @(step_clk_i) if (step_i != last_step) begin
    last_step   = step_i;
    symbol_step = cycle_i % STEPS_PER_UI;

    // next symbol, one ahead, with its jittered edge
    if (symbol_step == 0) begin
      symbol_index = step_i / longint'(STEPS_PER_UI);
      if (symbol_index == 0) begin
        next_level(0, level[3]);
        next_edge(edge_s[3]);
      end
      for (int m = 0; m < 3; m++) begin
        level[m]  = level[m+1];
        edge_s[m] = edge_s[m+1] - UI_S;
      end
      next_level(symbol_index + 1, level[3]);
      next_edge(edge_s[3]);

      // symbol n starts at step 20 n, one symbol made ahead of it
      if (symbols_made != symbol_index + 2)
        $fatal(1, "source: %0d symbols made by symbol %0d", symbols_made, symbol_index);
    end

    // linear edges at the exact step time
    time_s  = symbol_step * STEP_S;
    value_v = level[0];
    for (int m = 1; m < 4; m++)
      value_v += (level[m] - level[m-1]) * ramp((time_s - edge_s[m]) / EDGE_S);

    // pad noise, drawn at 16 GS/s and interpolated
    noise_step = cycle_i % NOISE_DRAW_STEPS;
    if (noise_step == 0) begin
      if (step_i == 0) begin
        draw_gaussian(noise_state, draw);
        noise_next_v = draw * NOISE_DRAW_SCALE;
      end
      noise_now_v = noise_next_v;
      draw_gaussian(noise_state, draw);
      noise_next_v = draw * NOISE_DRAW_SCALE;
    end
    noise_v = noise_now_v + (noise_next_v - noise_now_v) * real'(noise_step) / NOISE_DRAW_STEPS;

    source_v_o    <= value_v;
    pad_noise_v_o <= noise_on ? noise_rms_v * noise_v : 0.0;
  end

endmodule
