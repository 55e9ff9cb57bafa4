.. ============================================================================
.. tail_headroom.rst : CTLE and VGA level spacing at 800 mVppd
.. ============================================================================

CTLE and VGA level spacing at 800 mVppd
=======================================

1. Measurement
--------------

The ``levels`` bench drives 800 mVppd PAM4 from the bench source through the
channel, termination, CTLE and VGA into the ADC, whose clocks are held low so
that the comparators load the VGA by their gates. Each level is held for
12 UI in an order-2 de Bruijn pattern, so every level follows every level
once, and the level is the mean of the last 4 UI of its symbols. The tail of
the previous symbol then scales all four levels alike. The figure
``rlm_800`` is the smaller outer spacing over the inner spacing, worst of
codes 0 to 3, which hold every code that 800 mVppd can settle on at any
corner. The project row asks at least 0.95.

The table gives the ratio at each code and corner
(``signoff sim signoff/lane.toml levels --corner C``, schematic).

======  ======  ======  ======  ======  ========
corner  code 0  code 1  code 2  code 3  rlm_800
======  ======  ======  ======  ======  ========
tt      1.047   1.042   1.040   1.038   1.038
ss      0.845   0.831   0.818   0.805   0.805
ff      1.104   1.101   1.103   1.108   1.101
======  ======  ======  ======  ======  ========

At the slow corner 800 mVppd holds code 1, where the ratio is 0.831. The row
is met at tt and ff and missed at ss, and stands on the pending list. Note
that the chain expands at tt and ff, by 4 % and 10 %, which the row's lower
limit does not judge. The expansion comes mostly from the VGA's tails, as
section 2 explains. In the dc runs of section 3 at code 1 the CTLE gives
0.985 at tt and 1.023 at ff, and the VGA multiplies these by 1.08 and 1.10.

2. Cause
--------

A design run of the same transient at ss and code 1, probing inside the
chain, gives a ratio of 0.990 at the pads, 0.856 at the CTLE output and 0.831
at the ADC input, so the CTLE loses 14 % and the VGA 3 %. At the negative
peak the CTLE's tail node falls to 0.093 V and the VGA's to 0.122 V, against
0.207 V and 0.236 V at rest.

Both tails are short-channel devices whose current keeps rising with drain
voltage. A dc sweep at ss shows that none of the forms below reaches 95 % of
its current at 0.35 V before 0.19 V, so a different tail device cannot buy
the 100 mV that the negative peak needs.

=============================================  ===========  ===========
tail (reference diode at the same density)     95 %, V      98 %, V
=============================================  ===========  ===========
CTLE as built, 3 x 312 fins lvt in series      0.205        0.260
2 x 468 fins lvt                               0.195        0.270
2 x 624 fins lvt                               0.190        0.265
1 x 312 fins lvt, 3.3 uA a fin                 0.235        0.300
3 x 312 fins slvt                              0.210        0.265
VGA as built, 48 fins lvt                      0.245        0.300
192 fins lvt, a quarter of the density         0.235        0.300
=============================================  ===========  ===========

Raising the tail node does not help either, because the CTLE is squeezed
from both sides. At the positive peak the input device on the high side is
left with 40 to 60 mV of drain-source voltage. At a fixed dc gain and output
common mode, the share of its tail current that the pair must steer at the
outer level is the output swing of one side over the load drop, whatever the
load, the degeneration and the current are. At ss that is 0.12 V over
0.18 V, so the low side carries about a third of its bias at the outer level.

The VGA adds a hazard of its own. At codes 0 to 3 its degeneration is
mostly the tails' output resistance, which falls as the tail node drops, so
the VGA expands where its tails lose headroom. At ss that partly offsets the
CTLE's compression, at tt and ff it wins, and a CTLE output common mode 20 to
35 mV lower turned the VGA into an expander by 15 to 20 % in the runs below.

3. Attempts
-----------

Every change below was a standalone ngspice dc transfer at ss and code 1 of
the termination, CTLE and VGA into the real ADC, with the source scaled to
the settled pad levels of the transient (+-375 mV) and the offset loop's
filter input held at the output common mode. The unchanged chain gives 0.875
at the CTLE output and 0.858 at the ADC input in this form.

================================================================  ============
change                                                            CTLE output
================================================================  ============
as built                                                          0.875
ideal current tails (a check only)                                0.835
input common mode 0.40 V                                          0.809
input common mode 0.50 V                                          0.822
input common mode 0.55 V                                          0.726
resistor tails of 230 ohm, Rs removed, Cs 260 fF                  0.845
load 170 ohm, Rs 400 ohm, dc gain held                            0.848
load 160 ohm, Rs 340 ohm, dc gain held                            0.810
pmos bleeders of 32 fins a side (gain 1.1 dB lower)               0.888
gates tapped at 0.707 of the pad swing, Rs 330 ohm                0.896
gates tapped at 0.5 of the pad swing, Rs 180 ohm                  0.893
tap at 0.5, tails of twice the current, 100-fin bleeders          0.881
load 150 ohm (gain 2.4 dB lower, only to show the cause)          0.935
================================================================  ============

No change was kept, so the tails, the bias current, the CTLE's dc gain and
peaking, the VGA's range, steps and bandwidth, and the energy are those of
the first cut.

4. Fix still open
-----------------

The CTLE needs either a larger load drop, which means a lower output common
mode and a VGA input biased apart from it (for example AC-coupled with its
own common mode, the offset loop already making the VGA a high-pass), or less
output swing, which means a lower CTLE dc gain and gain that the VGA's code
15 has no room to make up.
