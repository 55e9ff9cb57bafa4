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

5. Code-15 gain for 200 mVppd at the fast corner
------------------------------------------------

The real-number model of the chain needs 11.66 dB of VGA gain at the fast
corner to put the outer level of a 200 mVppd input on the outer threshold,
and code 15 gave 11.31 dB. Code 15 was therefore raised by about 1.5 dB at
every corner while code 0 was held, since code 0 sets the room for 800 mVppd.

A fit of the 16 code gains at each corner gives gm Rs/2 near 14 at code 0,
where the gain is set by the degeneration conductance alone, and only 1.6
(ss) to 2.2 (ff) at code 15, so a rise of about 33 % in the degeneration
conductance at code 15 gives 1.44 dB at ss and 1.62 dB at ff. Rs0 is kept,
and the 15 branches were re-tuned. Each switch keeps its on-resistance below a tenth of
its branch at ss (9.35 kohm times one fin at the 0.23 V source node), so the
switches grow from 133 to 173 fins in all.

The table lists the new branches.

======  =============  ======  ======  =============  ======
branch  total, kohm    fins    branch  total, kohm    fins
======  =============  ======  ======  =============  ======
1       31.16          3       9       8.754          9
2       26.58          3       10      7.262          11
3       22.62          4       11      5.964          14
4       19.17          5       12      4.838          17
5       16.19          5       13      3.864          21
6       13.60          6       14      3.030          26
7       12.43          7       15      2.318          34
8       10.47          8
======  =============  ======  ======  =============  ======

The off switches load the source nodes through their branch halves, and the
extra 40 fins lower the degeneration zero at code 0 by about 11 %. With
equal steps of 1.16 dB (standalone ngspice run of the ``vga_ac`` deck at ss),
codes 4 and 5 gave 7.1 and 2.8 ps of group-delay variation against 4.7 and
1.3 ps before. The steps of codes 1 to 6 were therefore made about 1.2 dB and
those above about 1.12 dB at tt, which moves codes 4 and 5 to less
degeneration and raises their zero.

The results below come from ``signoff sim signoff/lane.toml vga_ac`` at each
corner (schematic, real CTLE as source, real ADC as load), with the former
figures in parentheses.

=====================  ================  ================  ================
figure                 tt                ss                ff
=====================  ================  ================  ================
code 0, dB             -4.87 (-4.87)     -5.62 (-5.62)     -4.61 (-4.61)
code 15, dB            12.56 (10.98)     10.72 (9.28)      12.93 (11.31)
gain range, dB         17.43 (15.85)     16.33 (14.90)     17.54 (15.92)
smallest step, dB      1.119 (1.055)     1.026 (0.971)     1.129 (1.043)
largest step, dB       1.226 (1.058)     1.161 (1.002)     1.221 (1.081)
lowest bandwidth, GHz  8.94 (8.93)       5.51 (5.48)       14.06 (14.08)
largest gd var, ps     33.36 (26.67)     36.27 (28.51)     22.37 (17.51)
lowest zero, GHz       4.60 (5.16)       4.40 (4.95)       5.79 (6.48)
VGA current, mA        4.623 (4.623)     3.477 (3.477)     6.352 (6.352)
=====================  ================  ================  ================

Code 15 now lies 1.3 dB above the 11.66 dB need at ff. The 120 mVppd needs
(14.2 dB at tt, 12.3 dB at ss and about 16 dB at ff) stay 1.5 dB or more above
code 15.

The group-delay variation of every code at ss (same run) is given in the next
table, beside its former value.

====  ===========  ===========  ====  ===========  ===========
code  before, ps   after, ps    code  before, ps   after, ps
====  ===========  ===========  ====  ===========  ===========
0     28.51        36.27        8     4.48         4.53
1     20.85        26.48        9     5.36         5.40
2     14.39        18.35        10    5.91         5.93
3     9.09         11.50        11    6.23         6.21
4     4.71         5.98         12    6.38         6.32
5     1.34         1.88         13    6.42         6.31
6     1.25         1.15         14    6.37         6.23
7     3.15         3.16         15    6.28         6.09
====  ===========  ===========  ====  ===========  ===========

The worst of codes 4 to 15 falls from 6.42 to 6.32 ps, but code 4 rises by
1.27 ps and code 5 by 0.54 ps. Codes 0 to 3 rise by 2.4 to 7.8 ps, so the
specification's 8 ps row misses by more than before (36.3 ps at code 0). The
cause is the one in the note on the degeneration zero (the switch's fixed
on-resistance times capacitance per fin), and the extra gain range adds
switched conductance and with it switch capacitance. Extrapolated from the two
runs, steps of 1.25 dB at codes 1 to 4 would bring code 4 only to about
5.5 ps, so resistors and fin counts
alone can't hold codes 4 and 5. The code-dependent pole on node x proposed in
that note would cover codes 0 to 5 together.

The offset stays where it was. ``signoff sim
signoff/lane.toml afe_offset --corner ss`` (20 fixed seeds, code 12 at
7.58 dB) gives 3.46 mV sigma at the ADC input and 8.2 mV at most. The level
spacing at 800 mVppd falls slightly, because codes 1, 2 and 3 now have 0.16,
0.30 and 0.45 dB more gain at ss. ``signoff sim signoff/lane.toml levels --corner ss``
gives an RLM of 0.845, 0.829, 0.814 and 0.799 at codes 0 to 3, so the worst
(code 3) moves from 0.805 to 0.799 against the specification's 0.95.
