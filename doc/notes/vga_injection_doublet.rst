.. ============================================================================
.. vga_injection_doublet.rst : offset-loop doublet in the VGA group delay
.. ============================================================================

VGA offset-loop doublet
=======================

1. Failure
----------

At the slow corner the group-delay variation from 0.1 to 4 GHz was 9.0 to
10.8 ps at codes 8 to 15, above the specification's 8 ps, although the
degeneration zero lies far above the band at those codes. The same codes gave
6.9 to 7.4 ps at the typical corner. Every figure in this note comes from
``signoff sim signoff/lane.toml vga_ac`` (schematic, real CTLE as source, real
ADC as load).

2. Cause
--------

The injection pair of the offset loop (Ncp, Ncn) has its drains on node x and
its gates on the preamplifier drains dp and dn, which sit on 7 kohm loads.
The signal on node x reaches the gates through the pair's gate-drain
capacitance, and the pair turns it back into current into node x. This local
path is open at low frequency and closed above a few hundred megahertz, so it
adds a pole-zero doublet of about 0.1 dB between 0.2 and 2 GHz, right inside
the band where the variation is measured. With the gates held at ac ground,
code 15 gave 6.3 ps at the slow corner.

3. Fix
------

The injection gates are driven through a low-pass of 500 kohm and 500 fF a
side (Rgp, Cgp, Rgn, Cgn), with its corner at 0.44 MHz at the slow corner,
0.64 MHz at the typical corner and 1.0 MHz at the fast corner. The capacitor
holds the gate at ac ground in the band, so the Cgd path no longer closes.
The dc path from the preamplifier to the gates is unchanged, and the loop's
own filter (100 us) still sets its dominant pole.

The table gives the variation of every code at the slow corner, before and
after the low-pass.

====  ============  ===========
code  before, ps    after, ps
====  ============  ===========
0     27.31         28.51
1     20.19         20.85
2     14.19         14.39
3     9.25          9.09
4     5.16          4.71
5     5.21          1.34
6     5.76          1.25
7     7.65          3.15
8     8.97          4.48
9     9.85          5.36
10    10.39         5.91
11    10.69         6.23
12    10.82         6.38
13    10.84         6.42
14    10.78         6.37
15    10.66         6.28
====  ============  ===========

Codes 4 to 15 now lie between 1.2 and 6.4 ps, and code 15 gives the 6.3 ps
that the gates held at ac ground gave, so no doublet is left. Codes 0 to 3
still miss because of the degeneration zero (4.9 GHz at code 0), and code 0
rises from 27.3 to 28.5 ps because the doublet had partly offset the delay
of that zero. The other figures at the slow corner stay put: gain range
14.90 dB, steps 0.971 to 1.002 dB, and the lowest bandwidth rises from 5.41
to 5.48 GHz. At the typical corner codes 7 to 15 fall from 6.8 to 7.4 ps to
0.2 to 1.3 ps, and code 0 moves from 25.8 to 26.7 ps.

The new pole lies only ten (ff) to thirty (ss) times above the loop's
high-pass corner, so the response now rises slightly above its in-band gain
just above that corner. An ac sweep from 100 Hz (standalone ngspice run of the
``vga_ac`` deck) gives the figures below, and before the low-pass the response
rose nowhere above its 100 MHz gain but for the degeneration zero at code 0.

======  ====  ================  ===================
corner  code  high-pass corner  rise above 100 MHz
======  ====  ================  ===================
ss      0     16 kHz            none below 100 MHz
ss      15    16 kHz            0.23 dB at 0.18 MHz
ff      0     100 kHz           0.65 dB at 0.56 MHz
ff      15    100 kHz           0.64 dB at 0.50 MHz
======  ====  ================  ===================

A rise of 0.65 dB matches a loop phase margin near 60 degrees, and it lies
far below the 63 MHz line of PRBS7.

Shrinking the injection pair from 96 to 24 fins (with Cx raised by 2 fF and
no low-pass) was also run. It gave 4.6 to 6.6 ps at codes 8 to 15 at the slow
corner and no rise, but it cut the loop gain, and ``afe_offset`` at ss gave
5.33 mV sigma and 12.8 mV at most, too close to the 6 mV row, so the
low-pass was kept.

The offset loop still works. ``signoff sim signoff/lane.toml afe_offset
--corner ss`` (20 fixed seeds, code 13 at 7.29 dB) gives 3.45 mV sigma at the
ADC input and 8.2 mV at most, the same 3.45 mV as before the low-pass.
