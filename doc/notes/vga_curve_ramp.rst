.. ============================================================================
.. vga_curve_ramp.rst : characteriser stopped on the VGA's large-signal ramp
.. ============================================================================

VGA large-signal ramp of the characteriser
==========================================

1. Failure
----------

The characteriser measures the VGA's large-signal curve at every code from a
transient: a ramp of 1.2 V open-circuit at the source, 1 ns up, 2 ns down
and 1 ns back, through the termination and the CTLE, while the thermometer
code steps once every 4.3 ns. Each code's curve maps the VGA's linear output
(its input convolved with the code's taps from the ac sweep) to its real
output, and the characteriser stops when the curve's slope over +-10 % of
its span differs from 1 by more than 0.05. At the crossing ``ff_high_rc``
(ff devices at 0 C and 0.735 V, R and C at 1.2) it stopped at code 11 with
0.906 (``make crossed``, model bench, schematic), against 0.96 to 1.03 at
every locked corner. Recomputed from the same run's waveforms (a standalone
script, not kept), codes 11 to 15 read 0.906, 0.886, 0.969, 1.173 and 1.358.

2. Cause
--------

The full ramp drives the VGA's linear output at code 15 to 1.9 V, about four
times its output limit of 0.5 V, within 1 ns. Standalone ngspice decks at
``ff_high_rc`` held code 15 fixed from the start and changed only the ramp
(schematic, the characteriser's own deck otherwise). The table gives the
slope of the real output against the linear one where the linear output is
within +-0.1 V, for each part of the ramp, and the slope that the
characteriser's curve gives.

====================  ==========  ==========  ==========  ===============
ramp                  rising      falling     returning   curve, +-10 %
====================  ==========  ==========  ==========  ===============
0.1 of full, 1 ns     1.033       1.017       1.015       not made
full, 1 ns            0.900       0.680       0.681       1.357
half, 1 ns            0.964       0.973       0.960       0.983
full, 4 ns            1.013       1.005       0.993       1.122
====================  ==========  ==========  ==========  ===============

With a small ramp the output follows its taps. With the full ramp the
output slews behind them on the way up, and after the overload it recovers
late, so the falling parts read 0.68. Slowed four times, every part follows
its taps again, but the curve's slope reads 1.12, because the curve's
+-10 % of a 1.9 V span is +-0.19 V, where the static curve of code 15 is
expansive (0.224 V out at 0.199 V in and 0.344 V at 0.296 V) before it
limits. So the fixed ramp measured the highest codes in a regime that a
static curve after linear taps cannot hold, and with bins 0.1 V wide near
zero. The same ramp passed at the locked corners only because their gains
and their R and C keep code 15 further from it.

A second cause showed once the ramps were cut. At ``ss_cold`` (ss devices at
0 C and 0.665 V, R and C at 1.2) the characteriser stopped at code 10 with
0.936, both in the stepped transient and in decks that held one code from
its own operating point (``make crossed``, model bench, schematic), so the
codes before it were not the cause. In one deck of code 12 at ``ss_cold``,
a ramp of 0.4 of full scale read 0.999, 1.002 and 0.995 on its three parts,
and the cut ramp (0.858 of full scale) read 0.935, 0.938 and 0.896. The
CTLE peaks, so it turns each corner of a 1 ns ramp into a fast edge at the
VGA's input: with the cut ramp, the VGA's input rose by 0.1 V within
0.15 ns of the ramp's start, and the output lagged its taps through zero.

3. Fix
------

Each code's ramp is cut by the code's gain above 8 dB (``ramp_scales`` in
``rxlane/characterise.py``, with unit tests), so that every code's linear
output peaks near the same value, still about twice the output limit, and
the curve's bins near zero are as narrow at code 15 as at code 8. A cut
code's table is carried on as far as its full ramp would have reached, so
the model's range of linear output does not shrink. Each code now runs in
a deck of its own, from its own operating point, and its ramp rises over
4 ns, falls over 8 ns and returns over 4 ns. The slope check and its 0.05
are unchanged. The sixteen decks take about 96 CPU seconds at tt, against
38 s for the one stepped transient before (at ``ff_hot_low``).

With the fix, the curve slopes are 0.996 to 1.018 at tt (``python -m
rxlane.characterise --corner tt``, which wrote ``model/params/tt.par``),
0.998 to 1.026 at ``ss_cold`` and 1.003 to 1.046 at ``ff_high_rc`` (``make crossed``,
model bench), all on the schematic, and the training cases ran at every
crossing (the note on the crossed corners, section 6).

The largest slope, 1.046 at ``ff_high_rc``, lies 0.004 inside the check. It
is the expansion of section 2 showing at the highest codes, where the
+-10 % of the cut span still reaches 0.11 V (code 15), while the slopes
near zero of the three parts of its ramp read 1.013 to 1.034.
