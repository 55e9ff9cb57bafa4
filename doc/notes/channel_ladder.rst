.. ============================================================================
.. channel_ladder.rst : channel ladder accuracy against the RLGC line
.. ============================================================================

Channel ladder accuracy
=======================

1. Failure
----------

The first ladder, 32 sections with three or four skin branches fitted on
the magnitude of the series impedance, was 0.34 dB off the continuous RLGC
line at 12 GHz, and its series resistance was 6 % off at 4 GHz, about 0.4 dB
of loss error. The first step response, a running sum of impulse samples,
came out half a sample early.

2. Cause
--------

A fit on the magnitude lets the reactance absorb the resistance error, and a
32-section ladder has too coarse a delay per section for 12 GHz. A running
sum integrates with a half-sample offset.

3. Fix
------

Five skin branches fitted on the resistance by itself, 40 sections of 5 ps,
and trapezoidal integration of the impulse response. The ladder now agrees
with the line within 0.19 dB and 0.034 rad up to 12 GHz (ngspice .ac of the
ladder against the line in ``tests/test_channel.py``).
