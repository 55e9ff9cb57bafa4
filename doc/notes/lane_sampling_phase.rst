.. ============================================================================
.. lane_sampling_phase.rst : lane sampling phase set from the eye centre
.. ============================================================================

Lane sampling phase
===================

1. Failure
----------

With the real channel in the lane, the behavioural stand-ins of the blocks
gave a 58 mV eye at the ADC input at its best phase but 64 symbol errors in
128. The eye where the slices sample was not measured then.

2. Cause
--------

The stated sampling phase put the comparators on the data transitions. The
channel and front end delay the eye centre by about 2.5 UI, which the stated
phase did not follow. The outer PAM4 level also sat below the outer decision
threshold at the stated code.

3. Fix
------

The lane bench then printed the eye centre from the source's first symbol,
and the stated phase was set from it less the clock buffer's delay. The
stated code put the outer level near 180 mV. Both are now found on the model
(``lane_code_and_phase.rst``).

4. Sampling instant at the tallest eye
--------------------------------------

The eye's time centre left the worst eye where the slices sample 10.4 mV
below the best-phase eye at tt in the closing CI run (76.95 mV against
87.35 mV). The bench phase is now where the model's worst eye is tallest
with at least 25 ps of timing margin either side, on the model's steps
(``measure.sampling_instant``). When no instant keeps both margins, the
instant with the largest smaller margin is used, and the lane says so on
stderr and prints model_margin_met = 0.

The ``lane`` run at tt on commit 04569fb trained code 12 at 4 steps (25 ps).
It gave 0 errors in 128 symbols, 83.72 mV where the slices sample against
90.37 mV at the best phase, and 27.70 ps and 58.85 ps of early and late
margin. The model's eye was 84.09 mV at that instant, with margins of
27.30 ps and 56.53 ps. All figures are from the schematic except the
model's. The best phase, one step earlier on the transistors' own eye,
would leave 21.45 ps of early margin.
