.. ============================================================================
.. ber_estimate.rst : BER estimate with own sigmas and baseline wander
.. ============================================================================

BER estimate with each comparator's own sigma and the baseline wander
======================================================================

1. Method
---------

The estimate of row ``ber_estimate`` takes the model's noise-free eye at the
slices' sampling instants at 200 mVppd and the held code, and the model's
noise at the slice (the rms difference from a dump with the pad noise on).
Each decision comparator (k = -2, 0 and +2) gets a Gaussian offset with its
own sigma over the characteriser's ten transistor draws at the corner, and
the lane a front-end offset with the characterised sigma. The comparators'
gates are now coupled through Cc and biased through Rb, so every threshold
also moves with the baseline wander of the data. An offset or a wander
moves one edge of its eye toward the threshold and the other away, so the
rate averaged over them is Q(d / sqrt(s^2 + sc^2 + sf^2 + sw^2)) for every
edge, and the estimate needs no sampling (``ber.rate``).

The wander is

    sigma_w = sigma_s x sqrt(pi x fc / f_baud)

with sigma_s the rms of the four PAM4 levels at the ADC input, fc the input
coupling's high-pass corner and f_baud = 8 GHz. Scrambled symbols are white,
so their power sigma_s^2 spreads evenly from zero to half the symbol rate.
The coupling passes the part above fc to the gate and leaves the part below
it as a shift of the threshold, and that part is a first-order low-pass of
noise bandwidth pi fc / 2, which gives sigma_s^2 (pi fc / 2) / (f_baud / 2).
For levels at +-60 and +-180 mV (134 mV rms) and 0.2 MHz this is 1.19 mV.
The bench takes sigma_s from the means of the model's own levels at the
sampling instants at the held code (``ber_signal_rms_mv``), and fc from the
characteriser's ac run of one decision comparator's input network
(section 2). It prints the wander as ``ber_wander_mv`` and the rate without
it as ``ber_estimate_no_wander_log10``.

Beside the point estimate, the bench prints the mean over 2000 offset draws
of its own (four slices of three comparators and one front-end offset a
draw, from a stream seeded by the corner's name, with the wander added to
every edge's noise), their median, the rate with every comparator sigma at
0.73 and 1.65 times its value (the 90 % interval of a sigma from ten draws,
from the chi-square distribution) and the rate without offsets. The row
takes the worst of the codes that the three hold runs held.

The estimate rests on these assumptions, each of which it states rather
than measures.

- 2 mV rms of noise at the pads, white to 8 GHz, through the model's own
  channel, CTLE and VGA, and 1 ps rms of jitter at the source edges, acting
  through each eye edge's slope.
- Gaussian offsets of the sigmas of ten draws, with no trim, and the same
  sigmas in each of the four slices.
- Scrambled traffic, white down to fc. PRBS7 has no content under 63 MHz, so
  the model's own runs show no wander, and the hold's error count does not
  contain it.
- The wander taken from the level means at the sampling instants, the
  main cursor's gain, rather than from the chain's gain at fc, and on the
  corner that the comparator shows in reset.
- Every symbol of a level put at that level's worst sample, which leans the
  figure high at a fixed input.

2. Characteriser on the coupled gates
-------------------------------------

An operating point stores the input of its moment on the coupled gates for
about a microsecond, and a held level leaks through Rb at its mean. Every
trial of the characteriser's slice deck and of its comparator draws
therefore starts from zero differential at time zero, and each trial steps
from zero to its level 150 ps before its clock edge and back to zero 10 ps
after the falling edge (``characterise.input_points``). No level is reached
from another held level, and the k = -3 to 0 thresholds, which a start at
-3.75 LSB stored below the lowest trial, bracket again. The step trials
that place the sampling instant step from zero to -30 mV and then to
+30 mV, as before. The decks keep their length, so the ten draw decks and
the slice trials cost what they did.

The draws no longer run an undrawn deck. It served only as the reference of
the one pooled sigma that the model drew its own offsets from, and each
comparator's sigma about its own mean over the ten seeds replaces it
(section 3). A copy of the comparator now carries its instance's Cc and Rb
with its device sizes.

A short ac run places one k = 0 comparator on the ladder, drives both ADC
inputs from ideal sources at the VGA's output common mode, and reads the
differential gain to the coupled gates from 1 kHz to 1 GHz with the clock
held low (``characterise.measure_coupling``). a is the gain at the top of
the sweep and fc the point 3 dB below it (``comparator_measure.coupling``).
The bench prints them as ``coupling_gain`` and ``coupling_corner_hz``, and
as ``char_coupling_gain_reset`` and ``char_coupling_corner_reset_hz``. The
comparator is taken in reset because it samples as its tail turns on. The
first runs (section 4) also held it in evaluation, where its latch sits at
the metastable point at zero differential. That operating point needed gmin
stepping and, on the cell with full neutralisers, met a singular matrix, so
the evaluation state was dropped (commit 361fbcb). On the first cut it gave
a lower a and a corner 3 to 6 % below the reset one at every corner.

The model's thresholds still come from the search behind the VGA at code 8
(``rxlane/thresholds.py``), which this change did not touch. The thresholds
of the slice trials behind a resistor are printed beside them as
``char_slice_threshold_k*_mv``.

3. The model's own offsets
--------------------------

``slice_offset_sigma_v`` in the parameter file now holds one sigma for each
comparator, k = -3 to +3, from the characteriser's ten draws at the corner,
and every slice of the model draws comparator k's offset from sigma k. The
draws keep their order in the model's stream, so a seed moves the same
comparators in the same direction as before. The model stops on a missing,
repeated, negative or non-numeric entry, and ``params.check`` refuses a
table of the wrong size. ``model/params/tt.par``, on which the logic bench
runs, was not regenerated: its seven entries repeat its earlier pooled
6.48 mV, so the logic bench's cases draw the offsets they always drew.

4. Runs at tt, ss and ff
------------------------

The model bench ran once at each corner (``signoff sim signoff/lane.toml
model --corner X``) on the coupled comparators of the comparator branch as
merged here, each from a copy of the worktree with two local edits not
committed: the characteriser's and the bench's worker counts (1 at tt and
ss, 2 at ff) and the threshold search behind the VGA held under the
characteriser's run limit, so that no more decks ran at once than the
count. tt ran on commit 731f8fb, ss and ff on commit 5e63ba3. The two
differ only in the state whose gain is printed as ``coupling_gain``, which
was evaluation at tt and is reset since. Both runs were made before the
evaluation state was dropped, so both print both states as
``char_coupling_*``, and the table gives both. These runs are on the cell
before its neutralisers became full dummies and its couplers 215 and 110 fF.
Every figure is from the model, with its parameters characterised from the
schematic.

=============================================  ==========  ==========  ==========
figure                                         tt          ss          ff
=============================================  ==========  ==========  ==========
coupling gain a, reset (evaluation)            0.974       0.979       0.965
                                               (0.937)     (0.956)     (0.906)
coupling corner, reset (kHz)                   117.5       82.1        182.0
held code of the three hold runs               12          13          14
signal rms at the held code (mV)               136.1       132.0       151.6
wander (mV rms)                                0.925       0.749       1.282
sigma k = -2 (mV)                              2.87        2.89        2.88
sigma k = 0 (mV)                               3.89        3.95        3.91
sigma k = +2 (mV)                              4.50        4.49        4.50
front-end sigma (mV)                           2.12        3.31        1.83
noise at the slice (mV rms)                    6.85        5.05        9.29
largest jitter term (mV rms)                   1.05        0.60        0.27
nearest edge to its threshold (mV)             39.27       37.26       49.53
log10 BER estimate (row ber_estimate)          -6.876      -7.242      -6.695
without the wander                             -6.944      -7.296      -6.781
sigmas at 0.73 times                           -7.504      -8.308      -7.082
sigmas at 1.65 times                           -5.318      -5.174      -5.571
mean of 2000 offset draws                      -6.941      -7.128      -6.686
median of 2000 offset draws                    -7.782      -11.003     -6.970
without offsets or wander                      -9.149      -13.824     -7.914
hold bit errors, three draws (Mbit)            0 (9.16)    0 (9.16)    3 (9.16)
largest centring error (%)                     10.68       9.47        12.03
eye at the sampling instants (mV)              82.92       84.87       104.01
bench CPU (s)                                  488.5       508.0       511.5
characterisation CPU (s)                       182.4       205.8       201.0
=============================================  ==========  ==========  ==========

Row ``ber_estimate`` is met at every corner, and now also at the high end of
the sigmas' 90 % interval, because the two-device comparators' sigmas
(2.9 to 4.5 mV) are about half those of the four-device ones (3.85 to
7.18 mV before). The wander is largest at ff, where the corner is highest
and the level spread widest, and there costs 0.09 decade. ff's hold made 3
bit errors in 9.16 Mbit (1, 0 and 2 in its three draws, each with one lock
rise), about 10^-6.5, beside the estimate of 10^-6.7. Row ``agc_centring``
is missed at every corner (pending), and the held codes rose by one to two
codes against the four-device lane, because the coupling divides the input
by a.

The ten draw decks cost 45.7, 46.5 and 55.0 s of ngspice wall time at tt,
ss and ff, against 51.4 s at tt for eleven decks before, and the slice
trials 15.0, 15.1 and 22.8 s. The ac run of the coupling takes 0.1 s.

5. Thresholds
-------------

The characteriser's thresholds behind the VGA at code 8 and those of its
slice trials behind the VGA's output resistance (the same runs) are given
below in mV, k = -3 and +3. The ideal is +-180, +-171 and +-189 mV.

=======  ======================  ======================
corner   behind the VGA          slice trials
=======  ======================  ======================
tt       -182.43, +182.34        -180.89, +180.68
ss       -175.01, +174.73        -171.22, +170.73
ff       -195.65, +195.52        -192.43, +192.13
=======  ======================  ======================

The ladder's span is scaled by the tt value of a in reset (0.974), and the
slice trials place k = +-3 at an effective a of 0.970 at tt, which is why
the characteriser takes a in reset. At ff a in reset is 0.965, and the
thresholds behind the VGA lie 6.6 mV outside the ideal.

The comparator bench ran once at tt on commit 5e63ba3 (``signoff sim
signoff/lane.toml comparator --corner tt``, schematic, 129.7 CPU s). Its
search behind the VGA at codes 0 and 15 places k = -3 and +3 at -183.48 and
+183.35 mV and at -182.39 and +182.29 mV, on either side of the
characteriser's -182.43 and +182.34 mV at code 8, and its ac run of the
k = +3 comparator in reset gives a = 0.97356 and a corner of 118.6 kHz
against the characteriser's 0.9736 and 117.5 kHz on k = 0.

The ENOB bench ran once at tt on the same commit (``signoff sim
signoff/lane.toml adc_enob --corner tt`` with two workers, schematic,
576.7 CPU s). It
places the same ten seeds' devices inside the drawn slice, where all seven
comparators share one input and the clock buffer is drawn too, and gives
sigmas of 4.28, 3.12, 4.20, 3.54, 3.94, 4.79 and 4.46 mV from k = -3 to
+3, against the characteriser's 4.31, 2.87, 4.56, 3.89, 4.27, 4.50 and
4.86 mV. The decision comparators agree within 0.35 mV, well inside the
spread of a sigma from ten draws, and the worst of them, k = +2, is 4.50 mV
here and 4.79 mV there.


6. Thresholds with the drift
----------------------------

The eye of the estimate is now taken against the decision thresholds of the
parameter file, which carry each comparator's drift in traffic at the corner
(``doc/notes/threshold_drift.rst``, section 6). The drift is a fixed shift of
each threshold, so it moves the distances of the eye's edges and adds
nothing to the sigmas. The comparator sigmas still come from the draws with
the gates at their taps, because the drift of a drawn comparator was not
measured. Beside the row's figure the bench prints the estimate on the same
eyes against the search's thresholds with the gates at their taps, with the
same sigmas, noise and wander, as listed in the table below.

==============================  ===============================================
figure                          content
==============================  ===============================================
``ber_estimate_log10``          row ``ber_estimate``, on the drifted thresholds
``ber_estimate_taps_log10``     the same eyes with the gates at their taps
``ber_estimate_taps_code``      held code of the worst rate at the taps
``ber_distance_min_taps_mv``    nearest edge to its threshold at the taps
==============================  ===============================================

The model bench ran once at each corner on commit 0a4795c (``signoff sim
signoff/lane.toml model --corner X``, model, parameters characterised from
the schematic), and once on commit fc3aa3f, before the drift, for
comparison. Its figures are given below.

======================================  ==========  ==========  ==========
figure                                  tt          ss          ff
======================================  ==========  ==========  ==========
held code of the three hold runs        12          13          14
log10 BER estimate (row ber_estimate)   -6.455      -6.958      -6.672
with the gates at their taps            -6.590      -5.610      -6.470
on commit fc3aa3f                       -6.590      -5.610      -6.470
sigmas at 1.65 times                    -5.085      -5.031      -5.578
nearest edge to its threshold (mV)      37.82       36.40       49.67
the same at the taps (mV)               38.54       31.27       48.76
======================================  ==========  ==========  ==========

The row is met at every corner and at the high end of the sigmas' interval.
At ss the drift moves the k = -2 and +2 thresholds outward by 5.28 and
5.13 mV, and the nearest edge lies below k = +2, so the estimate gains 1.35
decades. At tt
the k = 0 threshold drifts 0.72 mV down toward the nearest edge, which costs
0.14 decade.

7. Closing run on the 860 fF couplers
-------------------------------------

The runs of section 6 used the merged cell and a drift table from its traffic
runs at the default tolerance, whose 5 mV moves at ss were mostly a numerical
error (``doc/notes/threshold_drift.rst``, section 7). On the cell as built,
with 860 fF couplers and the table from its runs at reltol 1e-4, the
closing CI run of commit 7bf4173 gives the figures below (model bench, model,
parameters characterised from the schematic).

======================================  ==========  ==========  ==========
figure                                  tt          ss          ff
======================================  ==========  ==========  ==========
held code of the estimate               12          13          14
coupling gain a, in reset               0.9932      0.9946      0.9909
coupling corner (kHz)                   113.1       78.7        176.4
wander (mV rms)                         0.914       0.741       1.254
log10 BER estimate (row ber_estimate)   -6.625      -5.841      -6.457
with the gates at their taps            -6.621      -5.814      -6.393
without the wander                      -6.688      -5.881      -6.535
sigmas at 0.73 times                    -7.190      -6.579      -6.774
sigmas at 1.65 times                    -5.214      -4.355      -5.497
nearest edge to its threshold (mV)      38.49       32.04       48.12
======================================  ==========  ==========  ==========

The row is met at every corner as a point estimate. At the high end of the
sigmas' 90 % interval it is met at tt and ff and missed at ss, where the
nearest edge lies 32.04 mV from its threshold, so the lane cannot yet be
shown to reach 1e-5 at ss (``signoff/pending``, ber_estimate). The drift now
moves the estimate by under 0.07 decade.
