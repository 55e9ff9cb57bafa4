.. ============================================================================
.. ctle_tail.rst : CTLE tail output resistance and dc gain
.. ============================================================================

CTLE tail output resistance
===========================

1. Failure
----------

With one 21 nm tail device a side at about 0.15 V drain-source voltage, the
CTLE's dc gain came out at -0.1 dB instead of -3 dB, and the tails alone gave
about 8 mV of input-referred offset.

2. Cause
--------

The tail's output resistance, about 460 ohm at that bias, lies in parallel
with half of the degeneration resistor, so the degeneration was set by the
device and not by Rs. The tail's current mismatch flows through Rs/2 as an
input offset.

3. Fix
------

Each split tail is three devices in series on vbn_ctle, and the input pair
is slvt so that its sources sit near 0.21 V. The dc gain is -3.01 dB at the
typical corner and within 0.15 dB over corners (``ctle_ac`` bench, schematic).
