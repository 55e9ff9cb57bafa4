.. ============================================================================
.. vga_tail_resistance.rst : VGA tail output resistance at code 0
.. ============================================================================

VGA tail output resistance at code 0
====================================

1. Failure
----------

Raising the input pair current to 0.68 mA a side to lift the degeneration zero
left code 0 at -4.1 dB at the typical corner with Rs0 removed altogether, so
the 16.5 dB range could not be reached. That run used a 300 ohm source at a
fixed 0.5 V common mode.

2. Cause
--------

The split tails sit at about 0.24 V and a 21 nm tail has an output resistance
near 1.5 V over its current. That resistance appears beside Rs0/2 on each
side, so it caps the code-0 degeneration whatever Rs0 is, and doubling the
current halves it.

3. Fix
------

The input stage runs at 0.45 mA a side with 120 slvt fins, which keeps the
sources at 0.24 V. Rs0 of 27.4 kohm then sets about a fifth of the code-0
degeneration and the tails the rest. Stacked tails were tried and gave only
13.7 dB of range at the slow corner.
