.. ============================================================================
.. model_powerup.rst : training after the power-up delay on the model
.. ============================================================================

Training after the power-up delay on the model
==============================================

1. Run
------

``make model-powerup`` (``benches/model_powerup.py``) builds the lane model
with ``rx_logic`` in Verilator and trains it once with T_START left at its
reset value of 1954 units of 256 words (1.0004 ms, 500,224 words). The input
is 200 mVppd PRBS7 with 2 mV rms noise, 1 ps rms jitter and the mismatch draws
of seed 1, on the typical-corner parameters in ``model/params/tt.par``. The
bench phase of the run below put the slices' sampling instant at the eye's
best phase, as the ``model`` bench then found it (42 steps at the typical
corner). The script now takes the ``model`` bench's later instant, where the
worst eye is tallest with 25 ps of margin either side, and has not been run
on it. The run then holds for 2560 words, too few for the hold to settle
and enable the PRBS checker, so no PRBS figure is taken from it.

The model has no common mode and starts at its operating point, so the
coupling capacitors are not modelled as discharged. The rx_term bench gives
760 to 898 us for the centre tap to settle within 5 mV from discharged
coupling capacitors after a supply ramp, and the pads carry no usable signal
before that. In the model this time is represented by the start delay alone.
The run checks that no training step is taken before T_START has run out, and
that the training then ends later than the slowest settling (898 us, 449,000
words).

2. Result
---------

The run ends with a clean acquisition. The table gives its figures, from
``make model-powerup`` on the current ``rx_logic`` and ``model/params/tt.par``
(model).

===================  ============
figure               value
===================  ============
binary steps         4
linear steps         0
final code           12
agc_done word        505,346
failures             0
hold code changes    0
words simulated      507,936
wall time            242 s, one thread after the Verilator build
===================  ============

Training starts when T_START runs out at word 500,224, 102 us after the
slowest centre-tap settling, and is done 5,122 words (10 us) later. No failure
was seen, so there is no cause or fix to record.
