.. ============================================================================
.. vga_offset.rst : VGA offset loop and front-end offset
.. ============================================================================

VGA offset at the ADC input
===========================

1. Failure
----------

With 110 fF on each VGA output and the VGA at code 12, the ``afe_offset``
bench (20 fixed seeds of DELVTRAND, sigma 30 mV over the square root of the
fin count) gave 57 mV sigma of differential offset at the ADC input at the
typical corner and 40 mV at the slow corner. The eye budget leaves 35 mV each
side of a decision at the slow corner, shared with the comparators' 8 mV sigma,
and the front end is allowed 6 mV sigma.

2. Cause
--------

The VGA gave 56 mV of the 57 mV. Its largest terms were current mismatch from
devices that carry the whole bias current of a side: the split tails of the
input pair (about 20 mV, through the degeneration) and the PMOS bleeders on
node x (about 19 mV). The input pair, the feedback tails and the first
Cherry-Hooper pair added 6 to 8 mV each. The CTLE gave 7 mV, which alone is
above 6 mV, so no sizing inside the VGA could meet the target. Sizing the tails
or the bleeders down to a few millivolts would also have cost headroom at the
slow corner or capacitance on the source nodes, where the degeneration zero
already limits the group delay.

3. Fix
------

A dc offset loop is placed around the VGA. The outputs are filtered by
20 Mohm and 5 pF (100 us), amplified by a 1024-fin lvt pair with 7 kohm loads
(gain 8 at the typical corner, 4.7 at the slow corner) and fed back as a
current into node x by a 96-fin slvt pair at 0.1 mA a side. The loop divides
the offset of the CTLE and of every VGA device by 10 to 20. What remains is
mostly the preamplifier pair's own mismatch (1.3 mV sigma a device) with the
bleeders and the tails divided by the loop gain. Because the loop pulls 0.1 mA
a side out of node x, the bleeders were raised from 44 to 60 fins, Rx from
1.425 to 2.1 kohm to keep 1.2 mS at node x, and Cx from 40 to 37 fF to allow
for the new drains.

The high-pass corner of the loop lies between 16 kHz (slow corner, code 13)
and 110 kHz (fast corner, code 0), far below the 63 MHz line of a PRBS7
pattern, and the response shows no peaking. The VGA therefore has almost no
gain at dc, so any dc transfer sweep through it (for example for the
real-number model) reads the loop and not the amplifier. A transient that
starts from the operating point is unaffected.

The table gives the ``afe_offset`` results with 110 fF on each output, since
no ADC netlist exists yet.

======  ====  ========  ===========  ==========  ==========
corner  code  gain, dB  total, mV    CTLE, mV    VGA, mV
======  ====  ========  ===========  ==========  ==========
tt      12    7.82      2.29 (56.4)  0.21 (7.0)  2.35 (55.7)
ss      13    7.30      3.45 (40.2)  0.41 (5.7)  3.47 (39.2)
======  ====  ========  ===========  ==========  ==========

The figures in parentheses are those before the loop. The ``vga_ac`` rows
still hold at every corner. At the slow corner the range is 14.90 dB, the
steps are 0.97 to 1.00 dB, the lowest bandwidth is 5.35 GHz (5.70 GHz before)
and the group-delay variation is 31.3 ps (34.9 ps before, still above the
8 ps limit). The VGA draws 4.62 mA at the typical corner.

4. Attempts
-----------

Three versions of the loop were run with the same seeds. The table lists
each change and the total offset.

==============================================================  =======  =======
change                                                          tt, mV   ss, mV
==============================================================  =======  =======
loop, 256-fin slvt preamplifier, 48-fin injection pair          3.39     not run
Rx 2.1 kohm, 60-fin bleeders, 512-fin slvt preamplifier          3.39     6.60
1024-fin lvt preamplifier, 96-fin injection pair, Cx 37 fF       2.29     3.45
==============================================================  =======  =======

The first version lost 0.63 dB of gain at every code, because the larger
bleeders lowered the resistance at node x. The second restored the gain but
its slvt preamplifier sources rose to within 60 mV of its drains at the slow
corner, so the loop gain fell to about 6 there. The lvt pair sits lower and
gives the loop a gain near 15 at the slow corner. The third version is kept.
