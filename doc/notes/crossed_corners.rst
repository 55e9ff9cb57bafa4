.. ============================================================================
.. crossed_corners.rst : block benches at the crossed corners
.. ============================================================================

Crossed corners
===============

1. Corners
----------

The specification allows a supply of 0.7 V +-5 %, a junction temperature of
0 to 105 C and a +-20 % spread of every resistor and capacitor. The locked
slow corner ties slow devices to 105 C, 0.665 V and high R and C, and the
locked fast corner ties fast devices to 0 C, 0.735 V and low R and C. The
crossed corners of ``crossed/crossed.toml`` break those ties, each value at
one end of its range. R and C move together, as in the locked corners.

The table gives each crossing and the reason it was chosen.

==============  =======  =====  ======  ========  =============================================
crossing        process  vdd    temp    R and C   reason
==============  =======  =====  ======  ========  =============================================
ss_cold         ss       0.665  0 C     x 1.2     slow devices at their highest threshold with
                                                  the least supply: tail headroom, regeneration
ff_hot_low      ff       0.665  105 C   x 0.8     fast devices, hot and starved of supply, with
                                                  the low resistors that set the bias currents
ss_low_rc       ss       0.665  105 C   x 0.8     slow devices with low R: least gm times R, so
                                                  least gain and peaking
ff_high_rc      ff       0.735  0 C     x 1.2     fast devices with high R: most gain and the
                                                  largest steps; high R and C at the highest
                                                  supply is the slowest centre-tap settling
ss_cold_low_rc  ss       0.665  0 C     x 0.8     added: slow devices at 0 C carrying the
                                                  larger currents of low R
==============  =======  =====  ======  ========  =============================================

The fifth crossing was added because it leaves the CTLE's tails and the
tail of the VGA's first Cherry-Hooper stage less drain voltage than any of
the first four. A standalone ngspice operating point of the bias,
termination, CTLE and VGA (code 0, 110 fF on each output, schematic) gives
the nodes below. At 800 mVppd it proved milder than ss all the same, because
its 80 ohm termination also cuts the pad swing (section 3.2).

==============  ============  ============  ============  ============
corner          CTLE tail     CTLE output   VGA input     VGA stage 1
                node, V       common, V     tail node, V  tail node, V
==============  ============  ============  ============  ============
tt              0.212         0.500         0.239         0.193
ss              0.207         0.483         0.236         0.179
ff              0.229         0.516         0.250         0.211
ss_cold         0.181         0.492         0.224         0.171
ff_hot_low      0.219         0.477         0.241         0.187
ss_low_rc       0.192         0.508         0.241         0.156
ff_high_rc      0.244         0.499         0.251         0.236
ss_cold_low_rc  0.168         0.513         0.228         0.151
==============  ============  ============  ============  ============

Splitting R from C is allowed by the ranges and was not run.

2. Runs
-------

``make crossed`` runs ``crossed/run.py``, which calls ``signoff sim
crossed/crossed.toml BENCH --corner C -j 1`` for each bench and crossing, two
at a time. Each run has its own folder ``build/crossed/C/BENCH``, with the
signoff output in ``sim/``, the printed log in ``sim.log`` and the exit status
in ``exit``. The script writes ``crossed/results.md``, which holds every
figure that each run printed and every row of the bench against its limit.
A run whose log, figures or values are missing or garbled, whose exit status
disagrees with its rows, or whose ngspice operating point came from the
transient fallback (section 3.1) is marked as failed to run, and its figures
are shown in parentheses and not judged. The configuration lies outside
signoff/, so CI never runs it.

The benches run are ``rx_term`` (rx_term), ``ctle_ac`` (bias, ctle),
``vga_ac`` (vga), ``comparator`` (comparator, clk_buf, ref_ladder) and
``levels`` (CTLE and VGA at 800 mVppd, row rlm_800). The levels bench took
7.5 minutes at ss_cold. ``afe_offset`` was left out: at ss_cold its gain
table took 6 minutes and each of its 20 draws about 1.9 minutes, so about
45 minutes a crossing, and the run was stopped after five draws.

The figures of the locked corners quoted below come from ``signoff sim
signoff/lane.toml comparator ctle_ac rx_term --corner tt,ss,ff`` (run folder
``build/crossed/locked``), from the note on VGA gain over corners (section 5)
for vga_ac, and from the closing CI run for rlm_800 (1.037 at tt, 0.799 at
ss and 1.101 at ff). Every figure in this note comes from the schematic.

3. Results
----------

The table lists every run of ``make crossed`` on the design of this
revision. The rows that apply are vcm_settle (rx_term), the five VGA rows
(vga_ac) and rlm_800 (levels); ctle_ac and comparator have none.

==============  ==========  ======================================================  ==============================
crossing        bench       figures                                                 rows
==============  ==========  ======================================================  ==============================
ss_cold         rx_term     settling 898.1 us, termination 120 ohm                  met
ss_cold         ctle_ac     dc -2.85 dB, 3.47 dB at 4 GHz, peaking 6.31 dB at       no row
                            4.00 GHz, 1.44 mA, 9.3 % compression at 420 mV
ss_cold         vga_ac      failed to run (transient operating point); printed      failed to run; from a settled
                            range 17.92 dB, steps 1.129 to 1.323 dB, bandwidth      operating point step_max
                            6.23 GHz, group delay 46.76 ps                          misses by 0.007 dB and
                                                                                    group delay by 38.7 ps
ss_cold         comparator  0 decision and 0 code errors, small-input delay         no row
                            206.4 ps
ss_cold         levels      failed to run (transient operating point); printed      failed to run; from a settled
                            rlm_800 0.548                                           operating point 1.004, met
ff_hot_low      rx_term     settling 605.2 us, termination 80 ohm                   met
ff_hot_low      ctle_ac     dc -3.30 dB, 1.08 dB at 4 GHz, peaking 5.62 dB at       no row
                            7.62 GHz, 2.35 mA, 12.2 % compression
ff_hot_low      vga_ac      range 15.95 dB, steps 1.019 to 1.122 dB, bandwidth      vga_group_delay by 11.11 ps
                            10.79 GHz, group delay 19.11 ps
ff_hot_low      comparator  0 decision and 0 code errors, 128.5 ps                  no row
ff_hot_low      levels      rlm_800 0.878 (codes 0 to 3: 0.916 to 0.878)            rlm_800 by 0.072
ss_low_rc       rx_term     settling 605.2 us                                       met
ss_low_rc       ctle_ac     dc -3.10 dB, 0.41 dB at 4 GHz, peaking 4.31 dB at       no row
                            6.95 GHz, 1.96 mA, 16.4 % compression
ss_low_rc       vga_ac      range 15.10 dB, steps 0.898 to 1.101 dB, bandwidth      vga_group_delay by 10.9 ps
                            8.11 GHz, group delay 18.90 ps, code 15 at 7.98 dB
ss_low_rc       comparator  0 decision and 0 code errors, 185.1 ps                  no row
ss_low_rc       levels      rlm_800 0.827 (codes 0 to 3: 0.880 to 0.827)            rlm_800 by 0.123
ff_high_rc      rx_term     settling 918.6 us, termination 120 ohm                  met
ff_high_rc      ctle_ac     dc -2.95 dB, 4.62 dB at 4 GHz, peaking 7.64 dB at       no row
                            4.59 GHz, 1.97 mA, 6.7 % compression
ff_high_rc      vga_ac      range 18.45 dB, steps 1.176 to 1.268 dB, bandwidth      vga_group_delay by 35.55 ps
                            8.44 GHz, group delay 43.55 ps
ff_high_rc      comparator  6 decision errors, 0 code errors, 108.1 ps              no row
ff_high_rc      levels      rlm_800 1.058                                           met
ss_cold_low_rc  rx_term     settling 605.2 us                                       met
ss_cold_low_rc  ctle_ac     dc -2.62 dB, 1.13 dB at 4 GHz, peaking 4.80 dB at       no row
                            7.62 GHz, 1.91 mA, 17.3 % compression
ss_cold_low_rc  vga_ac      failed to run (transient operating point); printed      failed to run; from a settled
                            range 16.77 dB, steps 1.022 to 1.242 dB, bandwidth      operating point group delay
                            9.28 GHz, group delay 24.95 ps                          misses by 17.0 ps
ss_cold_low_rc  comparator  0 decision and 0 code errors, 184.9 ps                  no row
ss_cold_low_rc  levels      failed to run (transient operating point); printed      failed to run; from a settled
                            rlm_800 0.698                                           operating point 0.913, misses
                                                                                    by 0.037
==============  ==========  ======================================================  ==============================

Every block works at every crossing in the sense that each bench ran to its
end and the comparator gave the right code for every mid-code input. The
misses and their causes follow.

3.1 Transient operating point at 0 C with slow devices
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ss_cold and ss_cold_low_rc, Newton, gmin stepping and source stepping all
fail in the levels and vga_ac decks (and in the afe_offset decks at
ss_cold), and ngspice falls back on its transient operating point, which
runs 10 us by default. Nodes behind longer time constants are left where
that short run ends. In the levels deck at ss_cold the centre tap, behind
the 2 x 100 nF coupling, starts at 0.306 V in place of 0.4275 V, so the CTLE
runs about 120 mV low in common mode, its tail node falls to 0.040 V at the
outer level, and rlm_800 reads 0.548. In vga_ac at ss_cold the offset loop's
filter node starts at 0.379 V against an output of 0.448 V. ngspice prints
no error for this, so the benches accept the run.

The same decks rerun standalone with ``optran 1 1 1 2u 4m 0`` at the head of
their control block, a 4 ms transient operating point, start with the centre
tap at 0.4275 V. The table gives their level spacing.

==============  ======  ======  ======  ======  ==========
crossing        code 0  code 1  code 2  code 3  rlm_800
==============  ======  ======  ======  ======  ==========
ss_cold         1.033   1.024   1.016   1.004   1.004
ss_cold_low_rc  0.951   0.935   0.922   0.913   0.913
==============  ======  ======  ======  ======  ==========

The settled vga_ac at ss_cold gives a range of 17.92 dB, steps of 1.131 to
1.307 dB, 6.23 GHz and 46.69 ps, within 0.02 dB and 0.1 ps of the printed
figures. At ss_cold_low_rc it gives 16.78 dB, 1.015 to 1.241 dB, 9.28 GHz
and 25.01 ps, within 0.01 dB and 0.1 ps.

The benches must reject the transient fallback or give it a settling time
longer than the coupling, which is a change to the benches and was not made.
Until then the table counts these runs as failed.

3.2 Level spacing at 800 mVppd
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

rlm_800 misses at ff_hot_low (0.878), ss_low_rc (0.827) and ss_cold_low_rc
(0.913 from a settled operating point). The locked slow corner, at 0.799,
stays the worst. Every crossing with R at 0.8 has an 80 ohm termination, so
the outer pad levels are +-293 mV in place of +-373 mV and the CTLE is
driven less hard. It compresses less than at ss, and the VGA's share grows at
the hot crossings. Design runs of the levels deck at one code each, probing
the chain, give the ratios below (standalone ngspice, schematic, the ss_cold
and ss_cold_low_rc runs from a settled operating point). The VGA column is
the ADC input's ratio over the CTLE output's.

==============  ====  =====  ===========  ==========  =====
corner          code  pads   CTLE output  ADC input   VGA
==============  ====  =====  ===========  ==========  =====
ss              2     0.990  0.856        0.814       0.951
ss_cold         2     0.990  0.901        1.016       1.128
ff_hot_low      3     0.987  0.924        0.878       0.950
ss_low_rc       3     0.987  0.902        0.827       0.917
ss_cold_low_rc  3     0.987  0.919        0.913       0.993
==============  ====  =====  ===========  ==========  =====

At ss_low_rc the VGA's input stage takes the ratio from 0.902 at the CTLE
output to 0.836 at node x, its output stages restore it to 0.860 at node y,
and the output ends at 0.827. The input pair's source node swings from 0.313
down to 0.173 V against 0.241 V at rest. The mechanism inside the input stage
was not established. At ss_cold the VGA expands instead, as the note on CTLE
and VGA level spacing describes for its tails at codes 0 to 3. Note that the
CTLE alone, driven with 420 mV at its pads (ctle_ac), compresses most at
ss_cold_low_rc (17.3 % against 11.9 % at ss), where its tail node is lowest
at rest.

Note also that the levels bench holds codes 0 to 3, chosen to cover the code
that 800 mVppd settles on at the locked corners. Code 0 gives 1.5 dB less
gain at ss_low_rc than at ss and 0.9 dB less at ff_hot_low than at ff, so
the code that the loop would settle on at these crossings was not checked.

3.3 VGA group delay
^^^^^^^^^^^^^^^^^^^

vga_group_delay misses at every crossing, as it does at the locked slow
corner, where it stands on the pending list. The cause is the degeneration
zero of codes 0 to 3 (the note on the VGA degeneration zero). The source
node's capacitance is mostly junctions, which do not scale, so the zero
follows the degeneration resistance: Rs0 and the branches scale with R, and
the tails' output resistance changes with temperature.

The table gives the zero and the group-delay variation of code 0, the worst
code everywhere (ss_cold and ss_cold_low_rc from a settled operating point).

==============  ========  ================  ===================
corner          R and C   zero, code 0      group delay, code 0
==============  ========  ================  ===================
ss              x 1.2     4.40 GHz          36.27 ps
ss_cold         x 1.2     3.49 GHz          46.69 ps
ff_high_rc      x 1.2     4.00 GHz          43.55 ps
ss_cold_low_rc  x 0.8     5.09 GHz          25.01 ps
ss_low_rc       x 0.8     6.62 GHz          18.90 ps
ff_hot_low      x 0.8     6.77 GHz          19.11 ps
==============  ========  ================  ===================

At the same R the zero is lower at 0 C than at 105 C, which points to a
larger tail output resistance at 0 C, since at code 0 the tails set most of
the degeneration.

3.4 VGA largest step at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first step (code 0 to 1) is 1.323 dB at ss_cold as printed and 1.307 dB
from a settled operating point, against 1.3 dB. The largest step grows as
the junction cools at both processes: 1.161 dB at ss, 1.101 dB at ss_low_rc
and 1.122 dB at ff_hot_low (all 105 C), against 1.221 dB at ff, 1.268 dB at
ff_high_rc and 1.307 dB at ss_cold (all 0 C). With a larger tail output
resistance at 0 C (section 3.3), the first branches are a larger share of the
degeneration conductance, so each adds more gain. The tail output resistance
was not measured on its own.

3.5 Gain at low R
^^^^^^^^^^^^^^^^^

All VGA range rows are met, but the gain falls with R. Code 15 gives 7.98 dB
at ss_low_rc against 10.72 dB at ss, and 10.46 dB at ff_hot_low against
12.93 dB at ff, while the CTLE gives 0.41 dB and 1.08 dB at 4 GHz against
2.52 dB at ss and 1.90 dB at ff. The resistor-set currents rise by about
30 % at 0.8 R, but gm rises more slowly than the current, so gm times R
drops. The 7.4 dB that 200 mVppd needs at ss (the offset bench's target)
lies 0.6 dB below code 15 at ss_low_rc, and the termination at 80 ohm also
lowers the pad swing. Whether 200 mVppd still
reaches the outer thresholds at ss_low_rc was not run (the lane bench).

3.6 CTLE peaking
^^^^^^^^^^^^^^^^

The zero (Rs with Cs) and the output pole both scale with R times C, so the
peak lies at 3.6 to 4.6 GHz with R and C at 1.2 and at 7.0 to 8.7 GHz at
0.8. The gain at 4 GHz spans 0.41 dB (ss_low_rc) to 4.62 dB (ff_high_rc),
against 1.90 to 3.08 dB at the locked corners. The CTLE has no row. The
model's CTLE parameters are characterised only at the locked corners.

3.7 Comparator
^^^^^^^^^^^^^^

The slice makes no decision error at ss_cold, ff_hot_low, ss_low_rc and
ss_cold_low_rc, and 6 at ff_high_rc, as many as at the locked ff. The locked
tt makes 4. Design runs of the comparator bench's deck with the input
stepped by 4 mV through each threshold (standalone ngspice, schematic) put
the thresholds 10, 18 and 30 mV (+-2 mV) outside ideal at k = +-1, +-2 and
+-3 (LSB 63 mV) at both ff and ff_high_rc. R and C therefore do not enter,
and the ladder taps at ff_high_rc were within 0.5 mV of ideal at each
sampling edge. This is the threshold-accuracy item on the pending list. The
small-input delay is longest at ss_cold, 206.4 ps against 193.8 ps at ss.

3.8 Termination and bias currents
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The centre tap settles within the 1 ms row everywhere. The slowest is
ff_high_rc at 918.6 us, because the divider's resistance scales with R and
the 0.735 V supply leaves a larger step to settle to within 5 mV. Process and
temperature do not enter.

The bias currents are resistor-referenced, and at ff_hot_low the lower supply
outweighs the low R: the CTLE draws 2.35 mA and the VGA 5.43 mA, against
2.73 mA and 6.35 mA at ff, which stays the highest-current corner.

4. Runs not made
----------------

The following were not run at the crossed corners:

- ``afe_offset``, for its time (section 2), and its decks at ss_cold also
  took the transient operating point;
- ``lane`` and ``model`` (40 and 20 minutes, with the model characterised at
  each corner), so PRBS, eye and the AGC's codes at the crossings are
  unknown;
- ``channel``, which has no corner;
- ``vga_ac`` and ``levels`` at the locked corners, whose figures are quoted
  from earlier runs (section 2);
- corners with R and C apart.
