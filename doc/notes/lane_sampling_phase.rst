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
