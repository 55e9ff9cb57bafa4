.. ============================================================================
.. lane_sampling_phase.rst : lane sampling phase set from the eye centre
.. ============================================================================

Lane sampling phase
===================

1. Failure
----------

With the real channel in the lane, the behavioural stand-ins of the blocks gave a 58 mV eye at
the ADC input but 64 symbol errors in 128.

2. Cause
--------

The stated sampling phase put the comparators on the data transitions. The
channel and front end delay the eye centre by about 2.5 UI, which the stated
phase did not follow. The outer PAM4 level also sat below the outer decision
threshold at the stated code.

3. Fix
------

The lane bench prints the eye centre (``eye_centre_ps``) from the source's
first symbol, and the stated phase is set from it less the clock buffer's
delay. The stated code puts the outer level near 180 mV.
