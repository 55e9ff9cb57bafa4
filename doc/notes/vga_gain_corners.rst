.. ============================================================================
.. vga_gain_corners.rst : VGA code-15 gain over corners
.. ============================================================================

VGA gain over corners
=====================

1. Failure
----------

The code-15 gain is 10.90 dB at the typical corner, 11.29 dB at the fast corner
and 9.27 dB at the slow corner (``vga_ac`` bench, schematic, 110 fF on each
output; 9.29 dB at the slow corner with the real ADC load). The plan asks for 10.1 to 11.8 dB at every
corner, so the slow corner misses by 0.83 dB. The need table of the
architecture (7.4 to 11.8 dB at the slow corner) is met.

2. Cause
--------

The tail bias is resistor-referenced, so at the slow corner every tail carries
about 25 % less current while every resistor is 20 % larger, and gm over Id
falls at 105 C. With the outer loop open (Rsf removed) the code-15 gain falls
from 15.5 dB to 12.9 dB at the slow corner. The outer loop gain is only 0.7 at
the typical corner and 0.5 at the slow corner, which keeps the response near a
Bessel shape, so the closed loop passes on most of that drop.

3. Fix still open
-----------------

A larger outer loop gain makes the gain a ratio of Gmi to Gmf, but with the
dominant pole at node x it also makes the bandwidth scale with the loop gain,
and the slow-corner bandwidth then falls below 5 GHz.

4. Window over corners
----------------------

With the offset loop's injection gates low-passed, code 15 gives 10.98 dB at
tt, 9.28 dB at ss and 11.31 dB at ff (``signoff sim signoff/lane.toml vga_ac``
at each corner). The window of 10.1 to 11.8 dB is 1.7 dB wide, and code 15
spreads over 2.03 dB, so no change that moves every corner alike can meet
it. The spread must shrink, for example with a bias whose current holds gm
times R over corners (a constant-gm reference) in place of the
resistor-referenced one. Such a bias moves every tail of the VGA at once and
would reopen its group delay, offset and level spacing, so it was not tried.
