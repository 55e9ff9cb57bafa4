.. ============================================================================
.. lane_code_and_phase.rst : lane code and phase taken from the model
.. ============================================================================

Lane code and phase from the model
==================================

1. Failures
-----------

The first lane run on a code and phase found by the model (``lane`` at tt,
before the block repairs) trained the model once at a bench phase of zero and
held code 15, where training at the eye centre holds code 14. It then took
the model's eye with the code written through the registers, and compared it
with the transistors: 46.7 mV against 103.6 mV, a 55 % model error.

The same run printed a latch valid window that opened 437.6 ps after the
phase and a capture setup margin of -22.6 ps.

2. Causes
---------

The count of full-scale codes depends on where the slices sample, so the code
that training holds moves with the phase, and the eye centre moves with the
code (by about 12 model steps from code 0 to code 15 at tt). A code written
through the registers takes effect only after reset and a few hundred words,
so most of the model's eye was taken at the reset code 8.

The valid window counted the latch changes at power-up, which fall at any
time after a phase.

3. Fixes
--------

The model holds the VGA at a given code from its first step (``+vga_code``)
for every eye it dumps. The lane bench takes the eye centre at code 8, trains
at that phase, takes the eye centre at the trained code, and trains again,
until training holds the code whose eye set the phase (four rounds at most).
The latch window counts only the changes over the compared symbols.

The rerun (``lane`` at tt, same blocks) trained code 14 twice at a phase of
37.5 ps and gave 0 errors in 128 symbols, an eye of 93.35 mV at the best phase
and 80.32 mV where the slices sample, 44.1 ps and 43.3 ps of timing margin,
and a model eye of 95.84 mV (2.7 % from the transistors). The latches were
valid from 141.2 ps to 583.8 ps after their phase, leaving 151.7 ps of setup
and 168.8 ps of hold at capture. All figures are from the schematic, except
the model eye.
