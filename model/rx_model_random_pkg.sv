// ============================================================================
// rx_model_random_pkg.sv : seeded uniform and Gaussian draws
// ============================================================================

`timescale 1fs / 1fs

// The model draws its own numbers rather than using $random or $dist_normal,
// so that Icarus and Verilator give the same sequence from the same seed.

package rx_model_random_pkg;

  // --------------------------------------------------------------------------
  // Streams of the model
  // --------------------------------------------------------------------------

  localparam int STREAM_NOISE    = 1;
  localparam int STREAM_JITTER   = 2;
  localparam int STREAM_MISMATCH = 3;

  // splitmix64 of seed and stream, never zero
  function automatic longint unsigned stream_state(input longint unsigned seed,
                                                   input int stream);
    longint unsigned z;
    z = seed * 64'd1000003 + longint'(stream) * 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 64'd0) ? 64'h2545F4914F6CDD1D : z;
  endfunction

  // xorshift64 (13, 7, 17)
  function automatic longint unsigned next_state(input longint unsigned state);
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return state;
  endfunction

  // top 53 bits as a uniform number in (0, 1)
  function automatic real unit_real(input longint unsigned state);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, cosine branch
  function automatic real box_muller(input real u1, input real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // one standard normal draw, advancing the stream by two states
  task automatic draw_gaussian(inout longint unsigned state, output real value);
    longint unsigned first, second;
    first  = next_state(state);
    second = next_state(first);
    state  = second;
    value  = box_muller(unit_real(first), unit_real(second));
  endtask

endpackage
