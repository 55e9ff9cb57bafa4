.. ============================================================================
.. lane_source_offset.rst : bench source offset through the coupling capacitors
.. ============================================================================

Lane source offset through the coupling capacitors
==================================================

1. Failure
----------

The first lane run (ngspice, behavioural stand-ins for the blocks) showed a 166 mV differential offset
at the ADC input and 91 symbol errors in 128.

2. Cause
--------

The bench source started at the level of the first symbol. The operating
point charged the 100 nF coupling capacitors to that level, and their 10 us
time constant kept it as an offset for the whole run.

3. Fix
------

The source idles at the mean PAM4 level (0 V differential) before the first
symbol, as a long balanced pattern would leave the capacitors.
