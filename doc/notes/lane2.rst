.. ============================================================================
.. lane2.rst : two lanes on one ladder, aggressor active and quiet
.. ============================================================================

Two lanes on one ladder
=======================

1. Design
---------

The ``lane2`` bench runs ``rx_pair``, two whole lanes on one ``ref_ladder``
with shared ``vdd_fe``, ``vdd_adc`` and ``vdd_clk`` and one ``supply_decap``
each, fed through ``package`` (bump and trace per supply) from ideal board
sources. Lane a is the victim, at 200 mVppd of the lane bench's PRBS7. Lane b
is the aggressor, at 800 mVppd of the same polynomial from seed 0x7E, whose
symbols are the victim's half a period (64 symbols) on. Each lane has its own
host, coupling capacitors, channel, thermometer code and four clock phases,
the host and clocks built by the lane bench's functions.

One characterisation and one model build serve both lanes. The model trains
each lane at its own level on its own symbols and places its sampling
instant, as the lane bench does for its 200 and 800 mVppd decks. The bench
then runs two decks as two workers on the same victim symbols and codes,
which differ in the aggressor alone.

=============  ==========================================================
deck           aggressor
=============  ==========================================================
``active``     800 mVppd PRBS7 on its own code and phase
``quiet``      both source legs at 0 V and its four clocks held at 0 V
=============  ==========================================================

The transient is the lane bench's: 36 settling symbols, 128 compared and 4
spare, with two clock periods after them. Both lanes' operating points start
from the bias design's node sets at their own codes (section 6).

2. Figures
----------

The victim's errors, latency, eyes and timing margins are decoded and
measured by the lane bench's functions. Ripple is new and comes from
``rxlane/coupling.py``.

==============================  ==============================================
figure                          definition
==============================  ==============================================
``lane2_victim_errors``         victim symbol errors in the compared symbols,
                                at the best latency of 0 to 8 symbols
``lane2_eye_mv``                victim's worst eye at the best phase
``lane2_eye_sampling_mv``       victim's worst eye at the slices' sampling
                                instants
``lane2_eye_loss_mv``           ``lane2_eye_sampling_quiet_mv`` minus
                                ``lane2_eye_sampling_mv``, so a loss is
                                positive
``lane2_ripple_NET_mv``         largest abs(v - mean) of NET over the victim's
                                128 compared symbols in the active deck, the
                                mean taken over time
``lane2_ripple_thresholdK_mv``  the same for r_pK minus r_mK, the tap pair of
                                comparator K
``..._settled_mv``              the same over the last 64 compared symbols
``lane2_clock_offset_ps``       aggressor phase minus victim phase, modulo
                                500 ps
==============================  ==============================================

Figures with ``_quiet`` come from the quiet deck. ``lane2_ripple_taps_mv``
and ``lane2_ripple_supplies_mv`` are the largest of the taps (with vref) and
of the three supplies in the active deck.

3. Runs
-------

The runs are ``make lane2 CORNER=C``, which is ``signoff sim
signoff/lane.toml lane2 --corner C -D lane2_corners=C``, on the schematic,
each a worktree run of this change: ss on commit a16af4a, and tt and ff on
commit dd381c2, whose bench and rows a16af4a holds unchanged. The table gives
every figure that each run printed. The corners ran one after another, each
with its two workers alone on this bench, while other simulations shared the
machine's 8 cores, so the CPU seconds (``bench_cpu_s``) are those of a loaded
machine.

============================================  =========  =========  =========
figure                                        ss         tt         ff
============================================  =========  =========  =========
``lane2_victim_vppd_mv``                      200        200        200
``lane2_victim_vga_code``                     13         12         14
``lane2_victim_phase_ps``                     56.25      31.25      50.00
``lane2_aggressor_vppd_mv``                   800        800        800
``lane2_aggressor_vga_code``                  3          2          3
``lane2_aggressor_phase_ps``                  50.00      18.75      50.00
``lane2_clock_offset_ps``                     493.75     487.50     0.00
``lane2_victim_errors``                       0          0          0
``lane2_victim_symbols``                      128        128        128
``lane2_victim_latency_symbols``              2          2          2
``lane2_eye_mv``                              84.97      87.71      112.48
``lane2_eye_sampling_mv``                     83.98      78.91      108.56
``lane2_margin_early_ps``                     25.95      30.33      58.56
``lane2_margin_late_ps``                      34.34      55.76      38.49
``lane2_victim_errors_quiet``                 0          0          0
``lane2_victim_symbols_quiet``                128        128        128
``lane2_victim_latency_quiet_symbols``        2          2          2
``lane2_eye_quiet_mv``                        84.99      87.74      112.49
``lane2_eye_sampling_quiet_mv``               84.00      79.00      108.55
``lane2_margin_early_quiet_ps``               25.94      30.32      58.56
``lane2_margin_late_quiet_ps``                34.38      55.76      38.50
``lane2_eye_loss_mv``                         0.02       0.09       -0.01
``lane2_eye_loss_best_mv``                    0.02       0.03       0.01
``lane2_ripple_r_m3_mv``                      2.366      2.589      2.804
``lane2_ripple_r_m2_mv``                      2.496      2.729      2.921
``lane2_ripple_r_m1_mv``                      2.395      2.546      2.892
``lane2_ripple_r_0_mv``                       2.560      2.767      3.174
``lane2_ripple_r_p1_mv``                      2.357      2.377      3.272
``lane2_ripple_r_p2_mv``                      2.324      2.372      3.681
``lane2_ripple_r_p3_mv``                      2.019      2.163      3.765
``lane2_ripple_vref_mv``                      2.461      2.573      3.223
``lane2_ripple_vdd_fe_mv``                    0.411      0.491      0.613
``lane2_ripple_vdd_adc_mv``                   2.074      2.984      3.396
``lane2_ripple_vdd_clk_mv``                   0.660      0.678      1.339
``lane2_ripple_threshold1_mv``                0.341      0.412      0.911
``lane2_ripple_threshold2_mv``                0.732      0.910      2.045
``lane2_ripple_threshold3_mv``                1.000      1.307      2.652
``lane2_ripple_r_m3_settled_mv``              0.683      1.215      2.304
``lane2_ripple_r_m2_settled_mv``              0.681      1.221      2.372
``lane2_ripple_r_m1_settled_mv``              0.512      1.006      2.279
``lane2_ripple_r_0_settled_mv``               0.683      1.284      2.477
``lane2_ripple_r_p1_settled_mv``              0.516      1.045      2.484
``lane2_ripple_r_p2_settled_mv``              0.679      1.403      2.890
``lane2_ripple_r_p3_settled_mv``              0.778      1.381      3.170
``lane2_ripple_vref_settled_mv``              0.587      1.165      2.476
``lane2_ripple_vdd_fe_settled_mv``            0.267      0.484      0.562
``lane2_ripple_vdd_adc_settled_mv``           0.996      1.496      2.096
``lane2_ripple_vdd_clk_settled_mv``           0.547      0.495      1.033
``lane2_ripple_threshold1_settled_mv``        0.205      0.352      0.704
``lane2_ripple_threshold2_settled_mv``        0.416      0.741      1.646
``lane2_ripple_threshold3_settled_mv``        0.574      0.858      2.070
``lane2_ripple_r_m3_quiet_settled_mv``        0.368      0.714      1.214
``lane2_ripple_r_m2_quiet_settled_mv``        0.357      0.722      1.252
``lane2_ripple_r_m1_quiet_settled_mv``        0.277      0.615      1.208
``lane2_ripple_r_0_quiet_settled_mv``         0.360      0.738      1.313
``lane2_ripple_r_p1_quiet_settled_mv``        0.275      0.620      1.312
``lane2_ripple_r_p2_quiet_settled_mv``        0.357      0.795      1.522
``lane2_ripple_r_p3_quiet_settled_mv``        0.411      0.781      1.671
``lane2_ripple_vref_quiet_settled_mv``        0.318      0.678      1.308
``lane2_ripple_vdd_fe_quiet_settled_mv``      0.062      0.082      0.134
``lane2_ripple_vdd_adc_quiet_settled_mv``     0.571      0.843      1.127
``lane2_ripple_vdd_clk_quiet_settled_mv``     0.306      0.421      0.518
``lane2_ripple_threshold1_quiet_settled_mv``  0.124      0.217      0.391
``lane2_ripple_threshold2_quiet_settled_mv``  0.242      0.456      0.934
``lane2_ripple_threshold3_quiet_settled_mv``  0.300      0.537      1.193
``lane2_ripple_taps_mv``                      2.560      2.767      3.765
``lane2_ripple_supplies_mv``                  2.074      2.984      3.396
``lane2_aggressor_errors``                    0          0          0
``lane2_aggressor_symbols``                   128        128        128
``lane2_aggressor_latency_symbols``           2          2          2
``op_fallbacks``                              0          0          0
``bench_cpu_s``                               1227.9     1381.5     1268.7
============================================  =========  =========  =========

No run failed. The victim decodes its 128 symbols with no error at ss, tt and
ff with the aggressor active and quiet, at the same latency, and the
aggressor decodes its own 128 with no error. The three rows at ss,
``lane2_victim_errors``, ``lane2_victim_symbols`` and ``lane2_eye_loss``,
are met at every corner.

4. Coupling
-----------

The aggressor costs the victim's eye almost nothing. Where the slices sample
the eye loses 0.02 mV at ss, 0.09 mV at tt and -0.01 mV at ff, against the
row's 5 mV, and the best-phase eye 0.01 to 0.03 mV. The timing margins move
by 0.04 ps at most. The eye is that of the ADC input, the VGA's differential
output, which the shared supplies and ladder barely reach. What the ladder
does to the comparators' thresholds does not enter the eye, only the error
count.

The aggressor doubles the ripple that stays. Over the last 64 compared
symbols the worst tap moves by 0.778 mV at ss, 1.403 mV at tt and 3.170 mV
at ff with the aggressor active, against 0.411, 0.795 and 1.671 mV with it
quiet, and vdd_adc by 0.996, 1.496 and 2.096 mV against 0.571, 0.843 and
1.127 mV. The aggressor's ADC thus adds about as much as the victim's own.
vdd_fe moves by 0.062 to 0.134 mV with the aggressor quiet and by 0.267 to
0.562 mV with it active, which is the aggressor's front end at 800 mVppd.

The taps move together, so the thresholds move less than the taps. The tap
pair of comparator 3, the outermost, moves by 0.574 mV at ss, 0.858 mV at tt
and 2.070 mV at ff over the settled half. That is 1.1 % or less of its
threshold, six 30 mV steps scaled with vdd (171 mV at ss, 189 mV at ff), and
a fifth or less of the comparators' offset sigma of about 10 mV (row
comparator_offset).

Over the whole compared window the ripple is larger, 2.560 to 3.765 mV on
the worst tap, and the two ss runs of section 6 differ in it by up to
0.38 mV. A look at the active and quiet waveforms of the ss, tt and ff runs
(a throwaway script, not a bench figure) shows the cause: the taps and
vdd_adc are still ringing down from the start of the run when the window
opens, at the 0.4 GHz or so of the package's inductance with the two lanes'
decoupling, and reach their steady ripple only 10 to 12 ns into the
run, 45 to 60 symbols into the 128. The victim's eyes had forgotten the start by the
window's opening, since the two ss runs of section 6, which start from
different latch states, give the same eyes to the last digit. So the
settled half gives the ripple that the lanes make, and the whole window
gives the peak of the run as specified.

The aggressor's clocks run 6.25 ps ahead of the victim's at ss, 12.5 ps at
tt and level with them at ff, as the model placed each lane's instant. Its
comparators therefore kick the shared taps at the victim's own decisions.
No other offset was run.

5. Decoupling
-------------

The present first-cut values (``supply_decap``: 50 pF on vdd_fe and
vdd_clk and 100 pF on vdd_adc a lane, each behind 0.5 ohm; 1 pF a tap on
the ladder) keep the victim's decisions and eye at all three corners, so
they are not what limits two lanes at 200 and 800 mVppd. The runs suggest
where sizing would act; none of the following was run.

- vdd_adc carries the largest supply ripple. The same look at the
  waveforms puts most of its steady ripple above 1 GHz, strongest at the
  slices' combined 8 GHz, where the two lanes' 200 pF is 0.1 ohm against
  their 0.25 ohm of series resistance at nominal R. A lower series
  resistance would therefore cut it where more capacitance would not, at
  the cost of the damping that the resistance gives the package's
  resonance, which sets the ringing from the start.
- The taps' steady ripple also lies above 1 GHz, where a tap's 1 pF on the
  ladder's 400 ohm or so filters what comes down from vdd_adc about twenty
  times. It is therefore most likely the reference gates' kickback, doubled
  by the second lane's gates on the same taps, though this was not
  isolated. More tap capacitance would cut it in proportion. The thresholds
  move only by the taps' difference, a quarter to three quarters of a
  tap's ripple here.
- Ripple doubling with the second lane suggests that it grows with the
  number of lanes on one ladder and one set of supply bumps, so more lanes
  would need decoupling in proportion.

6. Operating point
------------------

From 0 V the two-lane deck left plain Newton for gmin stepping once a deck
at every corner (an operating point of the deck at codes 10 and 2 at ss, tt
and ff, worktree run). Node sets from ``rxlane/nodesets.py`` for the ladder
and, in each lane, the front end at its own code, the VGA's loops and
branches, and every comparator in reset with its latch inputs low, let it
converge on plain Newton at ss, tt and ff at code pairs 12 and 0, 8 and 3,
and 15 and 2. At tt and ff the node-set start reached gmin stepping's
operating point within 3 uV on every net that the deck writes. At ss gmin
stepping left some latch outputs at 0 V or vdd, where the node-set start
leaves all of them balanced at 0.342 V, as tt and ff do either way.

Two runs at ss compare the starts: ``make lane2 CORNER=ss`` on commit
1f1691c, without node sets, and on commit eabd2e2, with them (schematic,
worktree runs). Every code, phase, error count, latency, eye and timing
margin of both is equal to its last printed digit (84.97 mV best-phase eye
and 83.98 mV at the sampling instants active, 84.99 and 84.00 mV quiet,
25.95 and 34.34 ps of margin active). The whole-window ripples differ,
because the window opens on the ringing from the start, which the latches'
starting states change: the taps by up to 0.04 mV, vdd_adc by 0.375 mV
(2.449 against 2.074 mV) and by 0.328 mV with the aggressor quiet. Those two
runs printed no settled figures; the run of commit a16af4a in section 3
prints the others of eabd2e2 unchanged. The runs without and with node sets
gave op_fallbacks = 2 and 0, and took 1289.3 and 1370.8 CPU s on the loaded
machine, so the fallbacks' one or two seconds do not show.

7. What the bench leaves out
----------------------------

- The eye is the ADC input's. The ladder's motion at the comparators shows
  only in the error count.
- Each lane runs at the one clock offset that the model gives it, near zero
  at every corner; no offset was swept.
- The quiet aggressor stays biased, and its comparators sit in reset with
  their clocks held low, so its static current remains and only its
  switching stops.
- One aggressor level and pattern, 128 compared symbols, no noise and no
  comparator mismatch.
- The package is fixed.

8. Runs on the sized decoupling
-------------------------------

The runs of section 3 carry the first cut of the decoupling (1 pF a tap,
100 pF and 0.5 ohm on vdd_adc a lane). The two-ADC bench then sized it to
5 pF a tap and 400 pF with 1 ohm on vdd_adc (Two ADCs on one ladder,
section 5), and ``make lane2`` ran again at tt and ff on the merged tree
(commit 460f85a, whose circuits and lane2 bench this revision keeps, schematic), one beside
the other. ss runs in CI on the same decoupling.

=================================  =========  =========
figure                             tt         ff
=================================  =========  =========
``lane2_victim_errors``            0          0
``lane2_victim_symbols``           128        128
``lane2_eye_mv``                   87.70      112.43
``lane2_eye_quiet_mv``             87.73      112.44
``lane2_eye_loss_best_mv``         0.04       0.01
``lane2_eye_sampling_mv``          78.91      108.47
``lane2_eye_sampling_quiet_mv``    79.00      108.52
``lane2_eye_loss_mv``              0.09       0.05
``lane2_ripple_taps_mv``           1.034      1.783
``lane2_ripple_vdd_fe_mv``         0.486      0.645
``lane2_ripple_vdd_adc_mv``        2.239      2.906
``op_fallbacks``                   0          0
``bench_cpu_s``                    1472.5     1435.6
=================================  =========  =========

The largest tap ripple fell from 2.767 to 1.034 mV at tt and from 3.765 to
1.783 mV at ff, and vdd_adc's from 2.984 to 2.239 mV and 3.396 to 2.906 mV.
The victim's eyes, at the best phase and where the slices sample, and its error counts did not move beyond 0.1 mV. vdd_fe keeps
50 pF with 0.5 ohm a lane, under which two whole lanes ripple it by under
0.7 mV. The datasheet's coupling table takes these two runs.

9. Runs on the coupled comparators
----------------------------------

The comparators then became coupled two-device StrongARMs, with 860 and
440 fF couplers on 1.625 and 3.25 Mohm, and ``make lane2`` ran again at tt
and ff on commit 1385467 (schematic), one beside the other. ss runs in CI on
the same tree.

=================================  =========  =========
figure                             tt         ff
=================================  =========  =========
``lane2_victim_errors``            0          0
``lane2_victim_symbols``           128        128
``lane2_eye_mv``                   91.81      107.34
``lane2_eye_quiet_mv``             91.81      107.35
``lane2_eye_loss_best_mv``         -0.00      0.01
``lane2_eye_sampling_mv``          75.63      107.25
``lane2_eye_sampling_quiet_mv``    75.63      107.27
``lane2_eye_loss_mv``              0.01       0.02
``lane2_ripple_taps_mv``           0.163      0.235
``lane2_ripple_vdd_fe_mv``         0.524      0.850
``lane2_ripple_vdd_adc_mv``        2.585      2.662
``op_fallbacks``                   0          0
``bench_cpu_s``                    1197.1     1269.9
=================================  =========  =========

The taps ripple by a sixth to an eighth of what they did on the four-device
comparators (1.034 and 1.783 mV), because the ladder now feeds only the
gates' bias resistors and no reference device. The victim decodes every
symbol at both corners, and the aggressor costs it at most 0.02 mV of eye.
At tt the victim's clock phase came out at 18.75 ps with an early margin of
24.02 ps where its slices sample, and the aggressor ran on the same phase
(clock offset 0 ps). The datasheet's coupling table takes these two runs.
