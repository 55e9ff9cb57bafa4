.. ============================================================================
.. gain_room_transients.rst : one bench for the gain rooms and rlm_800
.. ============================================================================

Gain rooms and level spacing on one bench
=========================================

1. Bench
--------

The ``gain_room`` bench now gives rlm_800 as well as the four gain-room rows,
and the ``levels`` bench is gone. Both ran the whole chain, from the bench
source through the channel, termination, CTLE and VGA into the four-slice ADC
with its clocks held low, and both ran 800 mVppd at code 0. At its own
condition the bench now continues the room_800 transient after the PRBS with
8 UI at 0 V and the held de Bruijn levels of the former ``levels`` bench, so
code 0 needs no deck of its own. Codes 1 to 3 run the held levels alone, as
before. The real ADC stays the VGA's load in every deck.

=============================  ===============================  ==============
deck                           stimulus                         conditions
=============================  ===============================  ==============
room_200, room_120 (code 15)   PRBS7, 28 + 127 + 10 symbols     all of the run
room_800 (code 0)              as above                         all but own
room_800 (code 0), levels      as above, then 8 UI idle and     own
                               17 levels held 12 UI each
levels of codes 1 to 3         8 UI idle, 17 levels held 12 UI  own
=============================  ===============================  ==============

Each deck reads its operating point from the transient's first point rather
than from a separate ``op``, which ngspice would solve a second time.

2. Settling of the rooms
------------------------

The rooms were taken from symbol 40 of the PRBS. The waveforms of the long
run (``signoff sim signoff/lane.toml gain_room --corner ss`` at commit
5e46d1e, schematic) hold every shorter settling too, since the source's first
symbols do not depend on the length of the run. Taken from symbol S of the
same waveforms, the rooms moved from those of S = 40 by up to 0.0069 dB for
S = 12 to 24 (room_800 at ``ss_cold_low_rc``, 0.0017 dB elsewhere) and by at
most 0.0003 dB for S = 28. For S = 32 and 36 they moved by up to
0.0006 dB and the eyes by up to 0.43 mV, so the figures of the long run are
themselves not steady to their last printed digit. The bench now settles for
28 symbols.

3. Hold of the levels
---------------------

The levels are not settled at the end of their 12 UI hold. In the long run
(``levels`` at ss, commit 5e46d1e, schematic) the 4 UI window ending 11 UI
into each hold gives outer levels 0.5 to 0.75 mV and inner ones 0.2 to
0.4 mV nearer zero than the window ending at 12 UI, and a spacing ratio
0.0011 to 0.0013 higher, and the window ending
at 8 UI gives ratios 0.012 to 0.018 higher. Any shorter hold therefore moves
rlm_800 well beyond its printed resolution of 0.0001, so the hold stays at
12 UI and only the separate deck of code 0 was saved.

4. Codes 1 to 3
---------------

The codes stay. The loop trains 800 mVppd to code 3 at ss and ff and to code
1 at tt (the ``lane_800`` runs of the note "Lane at 800 mVppd", section 1),
not to code 0, and the ratio falls with the code at ss: 0.8459, 0.8281, 0.8119 and 0.7971
for codes 0 to 3 in both runs below, so the row's figure comes from code 3.

5. Proof run
------------

The short run is ``signoff sim signoff/lane.toml gain_room --corner ss``, a
worktree run of this change before the node sets of section 6 were added
(schematic). The long runs are ``gain_room`` and ``levels`` at ss at commit
5e46d1e (schematic). Every row reads the same figure in both.

==============================  ============  ============
figure                          long          short
==============================  ============  ============
room_200_min_db                 -4.719        -4.719
room_800_min_db                 1.233         1.233
room_120_db                     2.181         2.181
room_120_crossed_min_db         -1.101        -1.101
rlm_code0                       0.8459        0.8459
rlm_code1                       0.8281        0.8281
rlm_code2                       0.8119        0.8119
rlm_code3                       0.7971        0.7971
level0_mv                       -173.94       -173.94
level1_mv                       -67.97        -67.97
level2_mv                       64.98         64.98
level3_mv                       173.32        173.32
rlm_800                         0.7971        0.7971
==============================  ============  ============

Of the 36 rooms, outer levels and eyes that the two runs print for the four
conditions, 26 agree. Three rooms differ by one count of their last digit
(ss room_200 2.101 against 2.100, ``ss_cold_low_rc`` room_200 -0.664 against
-0.663 and room_120 5.193 against 5.192), five outer levels by 0.01 mV, and
two eyes by 0.03 and 0.06 mV (ss room_120 and room_200), within the spread of
section 2 between windows of the long run itself. The common modes
and tail nodes agree to their last digit.

6. Operating points
-------------------

Every operating point of the former ``gain_room`` decks failed plain Newton
and fell back to gmin stepping, at ss as well as at tt and ff, once for the
``op`` and again for the transient's own operating point. Starting from 0 V,
the comparators' precharged nodes and the VGA's switch and gate-pole nodes
take Newton far from the solution. Standalone ngspice operating points of the
chain at tt, with node sets at the values of the converged solution, showed
that both the front end's and the comparators' nodes are needed and that
setting the SR latches' outputs stops Newton again. With the bias design's
values instead, code 0 converged at tt, ss and ff and code 15 at tt alone,
until the VGA's branch and gate-pole nodes were set as well. The bench now
sets those 260 nodes, listed in the bench.

Operating points alone, built by the bench's own deck function with the
transient replaced by ``op``, were run at every condition of tt, ss and ff
(the three corners, the five crossings and tt with R and C at 0.8 and 1.2) at
codes 0, 1, 2, 3 and 15, with Sparse and again with KLU. All 50 converged on
plain Newton each time, against 50 gmin fallbacks without the node sets. The
ten probed nodes (ladder taps, CTLE and VGA outputs and tails) agree with
those of the fallback within 13 uV at ff and 0.1 uV at tt and ss, below the
printed 0.1 mV of the common modes. None of the transients of the runs below
with node sets logged a gmin step.

7. Solver
---------

A 3 ns transient of the room_200 deck at tt took 9.65 CPU s with Sparse and
8.21 with KLU, on the same 705 time points, and its waveforms differed by at
most 7.9 uV. The bench now uses KLU. Its run at ss with KLU and the node
sets (``signoff sim signoff/lane.toml gain_room --corner ss`` at commit
93a95c1, schematic) printed every figure of the short run of section 5
unchanged except one eye, ``ss_cold`` room_200 at 122.80 mV against
122.82 mV.

8. Cost
-------

The table gives the bench_cpu_s of each run, all schematic. The closing CI
run kept six cores busy, and the runs here shared the machine with other
work that varied, so only figures of one column compare closely.

============================  ========  ========  ========  ========
run                           tt        ss        ff        all
============================  ========  ========  ========  ========
closing CI run, two benches   2411      3090      2480      7981
long runs, 5e46d1e            -         1122      -         -
short run of section 5        -         1020      -         -
720d905 (Sparse)              831       -         746       -
93a95c1 (KLU)                 689       904       752       2345
============================  ========  ========  ========  ========

The long runs add ``gain_room`` (921) and ``levels`` (202). At ss the bench
of this change takes 19 % less than the two long benches on this machine: the
settling cut shortens the room decks by 7 %, merging code 0 saves one of four
level decks less its held part, and KLU saved 17 % at tt, about 11 % at ss
against the short run and nothing measurable at ff. The runs at tt and ff
with KLU printed every figure of the Sparse runs of commit 720d905 unchanged,
and their rows match the closing CI run except gain_room_800 at tt (0.729
against 0.730) and gain_room_120 at tt and ff (1.437 against 1.438, 3.209
against 3.210), by one count of their last digit.

The plan's budget of 2,500 CPU s over the three corners is set against the
closing run's 7,981, so it asks for a third of that run's cost. The same cut
measured on this machine, 19 % at ss, leaves the bench near 6,500 CPU s on
the closing run's basis. Its 2,345 CPU s over the three corners here come
from a lighter machine and do not show the budget met. The transient of the
whole chain with the four-slice ADC costs about 60 CPU s a deck here, most of
it in evaluating the devices (8.7 of the 9.65 s of the deck of section 7), of
which the ADC holds 744 of 827, and 12 to 15 decks run at each corner.

9. Node sets from one table
---------------------------

The bench first kept a table of bias-design starts of its own, written beside
the one in ``rxlane/nodesets.py`` that the characteriser and vga_ac use. It
now takes the front end, the ADC and the VGA's loops and branches from that
module, so each bias voltage is written once. The starts differ slightly
(they now follow vdd, and the ladder taps and the CTLE's tail nodes are
started too), but the solution does not. The bench was run at tt, ss and ff
on this change (``signoff sim``, schematic) and compared with its runs in
the closing CI run of commit e96e1bc. Every printed figure is the same to
its last digit at all three corners except the CPU, and op_fallbacks is 0 at
each, as before. The runs took 816, 1017 and 834 CPU s at tt, ss and ff
against 893, 1097 and 871 in CI, with fewer processes beside them.
