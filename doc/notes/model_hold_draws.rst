.. ============================================================================
.. model_hold_draws.rst : centring, hold draws and BER estimate on the model
.. ============================================================================

Centring, hold draws and BER estimate on the model
==================================================

1. What the model bench does
----------------------------

The model bench (``benches/model.py``) characterises the blocks at the corner,
builds the lane model with ``rx_logic`` and runs the AGC cases of the
architecture plan (section 8). Besides the locked AGC rows it now measures the
terms of the bit error rate budget of the plan (section 5) on the model.

1. Sampling instant. The bench phase is taken on the model's eye at 200 mVppd,
   at the code nearest that level's need, with noise, jitter and mismatch off.
   The instant is where the worst of the three eyes is tallest while both
   timing margins stay at least 25 ps, on the instants that a whole number of
   6.25 ps steps can reach (``measure.sampling_instant``). Before, the phase
   put the instant at the eye's best phase. The bench prints the eye at the
   chosen instant, the best-phase eye and both timing margins.
2. Centring. After every acquisition (seven levels from 200 to 800 mVppd and
   the 0.1 dB sweep from 300 mVppd, three offset draws each), the bench dumps
   the ADC input at the held code and the case's input level, with noise,
   jitter and mismatch off. The outer level is half the distance between the
   means of the outer PAM4 levels at the slices' sampling instants. The outer
   threshold is half the distance between the ladder's k = +3 and k = -3
   thresholds as characterised, without the draw's offsets, so the offsets of
   the full-scale comparators count as centring error. The figure is the
   distance between the two in % of the outer level, the plan's "8 % of the
   outer level". Row ``agc_centring`` holds the largest at 8 %.
3. Failure cases. tb_agc latches agc_done from the release until agc_fail
   first rises (``agc_done_seen``). A failure case at 120 mVppd that raised
   agc_done on its way to the failure now fails ``agc_fail``, where before the
   check read agc_done only after agc_fail had forced it low.
4. Hold over three draws. The 100,000-word hold at 200 mVppd with 0.5 dB of
   drift, 2 mV rms of noise at the pads and 1 ps rms of jitter runs once for
   each of the mismatch seeds 1, 2 and 3, each in its own folder, two at a
   time. The bench prints each draw's bit errors, their sum (stretch row
   ``hold_bit_errors``) and the bits checked. Row ``agc_hold`` takes the
   largest span of the three and ``agc_hold_words`` the fewest words held.
5. BER estimate per draw. The model writes its mismatch draws on
   ``+offsets=FILE``. For each draw the bench dumps the ADC input at 200 mVppd
   at the code that the draw's hold run held, with noise, jitter and mismatch
   off, and again with the draw's pad noise on. ``rxlane/ber.py`` then takes
   the eye at the sampling instants, each slice's decision thresholds (k = -2,
   0, +2 of the ladder plus that slice's offsets) and the draw's front-end
   offset. The noise at the slice is the rms difference of the two dumps, the
   2 mV rms at the pads through the model's own CTLE and VGA. The
   jitter enters through the slope of each eye edge over 6.25 ps either side
   of the instants. Each of the six edges gives Q(distance / sigma), a level
   has a probability of 1/4, Gray coding makes one bit of two wrong, and the
   draw's rate is the mean over its four slices. Every symbol of a level is
   put at that level's worst sample, so at a fixed input the figure leans
   high. The hold's drift is not in it (section 3.2). The bench prints each
   draw's estimate, the worst, and the log10 of the mean of the three rates
   (stretch row ``ber_estimate``).

2. Runs
-------

The figures below come from four runs of the model bench, one corner at a
time, each with ``signoff sim signoff/lane.toml model --corner C -j 1`` on
branch m15-model. Commit 6b9e03d changed only the about text of one row
after 0410062, and 36f17a4 takes the sweep's first step from the identical
300 mVppd run. Run tt3 printed every figure of tt2 unchanged, with
``acquisition_runs = 54`` added. Every figure is from the model, with its
parameters characterised from the schematic at that corner. The table lists
the runs.

====  ========  ===============  =============  ============
run   corner    commit           bench CPU (s)  wall (s)
====  ========  ===============  =============  ============
tt2   tt        0410062          1118.3         628.9
ss1   ss        6b9e03d          964.1          510.4
ff1   ff        6b9e03d          1231.5         725.6
tt3   tt        36f17a4          903.7          512.5
====  ========  ===============  =============  ============

Other designers' runs shared the machine, and the same bench at tt took
1118 CPU s in tt2 and 904 CPU s in tt3, so a figure of one run is good to
about 20 %.

The CPU figure is the bench's own ``model_bench_cpu_s``, user and system time
of the script and every child that it waited for, characterisation included.
The two added hold runs cost about 65 CPU s each and the dumps about 25 CPU s
at a corner, about 150 CPU s a corner in all. The bench stays below
1,500 CPU s at every corner, but the three corners add about 450 CPU s to a
CI run that last took 13,671 CPU s against its aim of 14,000. The sweep's
first step repeated the 300 mVppd acquisition of the same seed, an identical
run, and now takes that run's result, which saves 3 of the 57 acquisitions
(about 15 CPU s a corner). No other case could be cut without losing
a check, so the rest must be paid for elsewhere in CI, as section 8 of the
architecture plan asks.

3. Results
----------

The table gives the figures of each run. Three figures separated by a slash
belong to the draws of seeds 1, 2 and 3. Estimates are log10 of the BER.

=====================================  ======================  ======================  ======================
figure                                 tt (tt3)                ss (ss1)                ff (ff1)
=====================================  ======================  ======================  ======================
agc_centring_max_pct (limit 8)         8.89                    8.94                    9.69
worst case, held code                  300 mVppd, draws 1      650 mVppd, draw 3,      336.6 mVppd, draw 3,
                                       and 3, code 8           code 3                  code 9
hold bit errors                        0 / 0 / 0               171 / 1 / 42            559 / 4 / 359
bits checked in all                    9,158,688               9,191,648               9,191,456
held code of the hold                  12 / 12 / 12            12 / 13 / 12            13 / 14 / 13
ber_estimate per draw                  -5.81 / -6.60 / -8.15   -4.55 / -7.42 / -6.05   -3.48 / -5.79 / -3.97
ber_estimate_worst_log10               -5.81                   -4.55                   -3.48
ber_estimate_log10 (limit -5)          -6.22                   -5.01                   -3.83
noise at the slice (mV rms)            6.76 / 6.69 / 6.62      4.46 / 4.97 / 4.39      7.87 / 9.00 / 7.71
jitter term, largest edge (mV rms)     0.93 / 0.93 / 0.93      0.66 / 0.88 / 0.66      0.33 / 0.36 / 0.33
front-end offset (mV)                  -2.03 / -0.23 / -0.15   -3.18 / -0.35 / -0.23   -1.75 / -0.20 / -0.13
phase (steps)                          44                      48                      48
eye at the instant, best phase (mV)    84.09, 89.84            82.81, 85.41            104.76, 108.28
margins early, late (ps)               27.30, 56.53            26.78, 33.77            62.34, 33.26
=====================================  ======================  ======================  ======================

Every locked AGC row held at the three corners, and no failure case raised
agc_done between the release and agc_fail.

3.1 Centring
^^^^^^^^^^^^

Row ``agc_centring`` is missed at every corner, by 0.9 to 1.7 points. In each
worst case the draw held the lower code of the pair that brackets the outer
threshold, and the outer level sat below the threshold. At tt and 300 mVppd,
code 8 puts the outer level at 165.1 mV and code 9 at 188.8 mV against the
ladder's 179.7 mV, 8.9 % below and 4.8 % above. In a traced rerun of that
case outside the bench (seed 1, on ``model/params/tt.par``, which gives the
tt run's figures unchanged), the logic chose code 8 with 804 of 4096
outer symbols counted against 3301 at code 9, 1244 counts from the window's
centre against 1253. The draw's full-scale comparators put the AGC's own
outer threshold 3.0 mV below the ladder's, at 176.7 mV, so the two codes
left the level 11.6 mV below and 12.1 mV above the threshold that the logic
sees, and the count rule chose as designed. The draws move the AGC's outer
threshold by 3.0 mV (seed 1, down), 3.8 mV (seed 2, up) and 4.1 mV (seed 3,
down) at tt, and by 3.4, 4.2 and 4.6 mV at ss, 1.7 to 2.7 % of the outer
level. A step of 1.13 dB near code 8 leaves up to 6.3 to 6.8 % at mid-step,
so a level near mid-step on a draw with a large offset passes 8 %. The
mean and the median of the outer samples differ by less than 0.6 mV in that
case, so the level's spread plays no part. The cause lies in the full-scale
comparators' offset and the step size, not in the model bench. Lever 1 of
the plan (section 5) lowers the offset, and finer steps near the codes that
300 to 650 mVppd need would lower the rest. Neither is built yet, so the
row is unmet.

3.2 Hold errors and the estimate
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Row ``ber_estimate`` meets -5 at tt and, by 0.01, at ss, and misses it at ff.
The hold makes no error at tt, 214 at ss and 922 at ff over 9.2 Mbit checked.
At ff the two agree within 0.3 in log10 for every draw (draw 1 measured
559 in 3.07 Mbit, 10^-3.74, against 10^-3.48 estimated). At ss the hold errs
more than the estimate of draws 1 and 3 (10^-4.25 against 10^-4.55, and
10^-4.86 against 10^-6.05). The hold carries a 0.5 dB drift that the
estimate at a fixed 200 mVppd does not. A script outside the bench called
the bench's ``ber_draw`` on the ss run's parameters and draws at the drift's
extremes: draw 1 gives 10^-2.48 at -0.5 dB and 10^-5.95 at +0.5 dB, and
draw 3 gives 10^-3.22 and 10^-10.48, so the low half of the drift sets the
hold's count.

The noise at the slice is 4.4 to 9.0 mV rms, against the 5.3 mV rms of the
plan's budget at tt. The link budget of the datasheet (section 5) refers the
2 mV at the pads through the gain of the channel's main cursor, which weights
no CTLE peaking above the symbol rate, while the model's noise passes that
peaking. At ff the draws of seeds 1 and 3 held code 13, one below the code
nearest the need of 200 mVppd, so their outer eyes sat about 8 % low, and
their estimates are the worst of the runs.

3.3 The failure check
^^^^^^^^^^^^^^^^^^^^^

The check of ``agc_fail`` was tried on a copy of the logic in which the
linear phase ends at code 15 with its count below TH_FAIL, as finding B4 of
the Design Review of the Architecture Plan (section 5) describes. On the
parameters of run tt2, 120 mVppd and the draw of seed 1 (a single Verilator
run outside the benches), that copy raised
agc_done at word 5634 and agc_fail at word 6686, where agc_done was low again.
tb_agc printed ``agc_done_seen = 1``, so the bench's ``agc_fail_flagged``
is 0 for it and the row fails. The product logic gave ``agc_done_seen = 0``
in every failure case of the four runs.
