.. ============================================================================
.. ber_estimate.rst : BER estimate from each comparator's own sigma
.. ============================================================================

BER estimate from each comparator's own sigma
=============================================

1. Method
---------

The estimate of row ``ber_estimate`` takes the model's noise-free eye at the
slices' sampling instants at 200 mVppd and the held code, and the model's
noise at the slice (the rms difference from a dump with the pad noise on).
Each decision comparator (k = -2, 0 and +2) then gets a Gaussian offset with
its own sigma, and the lane a front-end offset with the characterised sigma.
An offset moves one edge of its eye toward the threshold and the other away,
so the rate averaged over the offsets of every edge is
Q(d / sqrt(s^2 + sc^2 + sf^2)), and the estimate needs no sampling. The
function is ``ber.rate``, and the datasheet's link budget calls the same
function on its own eye, with the comparator sigmas of the ENOB bench's
draws. Before, the model drew every offset from one sigma pooled over all
seven comparators of two seeds and averaged three draws, which every corner
shared.

Beside the point estimate, the bench prints the mean over 2000 offset draws
of its own (four slices of three comparators and one front-end offset a
draw, from a stream seeded by the corner's name), their median, the rate
with every comparator sigma at 0.73 and 1.65 times its value (the 90 %
interval of a sigma from ten draws, from the chi-square distribution), and
the rate without offsets. The row still takes the worst of the held codes of
the three hold runs, which at tt all held code 12.

2. Thresholds of the ten seeds
------------------------------

The characteriser now places every comparator's threshold for the ENOB
bench's seeds 1 to 10, each copy drawn as that bench draws it, so a seed
gives the same devices in both. A seed's seven comparators share one deck,
each driven through the VGA's output resistance with the rest of the ADC's
input as a capacitor. The input starts at zero differential, then steps
through a stair of ten levels 10 mV apart, from 45 mV below each nominal
threshold to 45 mV above it (4.3 sigma of the worst comparator). The
bracketing pair's latch differentials place the threshold, and a proof
deck of trials 1 mV either side confirms it, as in the slice trials. A level
within a fraction of a millivolt of its threshold can still show the other
sign when its neighbour's latch is read, which stopped the first run at
seed 1, k = -1, so such a pair is widened by one level and the estimate kept
inside the decisions' bracket. An undrawn deck remains the reference of the
model's own pooled offset sigma, which keeps seeds 1 and 2, so the hold runs
draw their offsets as before.

At tt every one of the eleven decks settled in its first proof round, which
makes 22 transients, 11 of 5.9 ns and 11 of 1.9 ns. The runs were made one
at a time. The table gives what each run cost and printed, at tt on the
schematic.

=====================================  ==========  ===================================
run                                     CPU (s)    result
=====================================  ==========  ===================================
new search, alone, nominal centres      55.9       sigmas 10.07, 7.15, 7.44, 5.25,
                                                   4.50, 3.88, 6.27 mV
new search, inside the model bench      51.4       sigmas 10.08, 7.18, 7.51, 5.25,
                                                   4.42, 3.85, 6.19 mV
previous search, seeds 1 and 2          15.4       pooled sigma 6.33 mV
ENOB bench's threshold trials, ten      104.1      sigmas 10.25, 7.11, 7.41, 5.35,
seeds, drawn slice                                 4.47, 3.96, 6.67 mV
=====================================  ==========  ===================================

The sigmas are given from k = -3 to k = +3. The CPU of the run inside the
model bench is the characteriser's wall time of its ngspice runs, which ran
one at a time. The two runs of the new search differ only in the stair's
centres (the nominal thresholds, or the characterised ones) and agree within
0.62 mV on every threshold. Against the previous search, which read three
groups in one deck from a pair 30 mV either side, the offsets of seeds 1 and
2 from the undrawn comparators agree within 1.15 mV, inside the 1 mV proof
of each of the two thresholds that make an offset, and the pooled sigma moves
from 6.33 to 6.04 mV.

The ENOB bench's trials place the same devices inside the drawn slice, where
all seven share one input and the clock buffer is drawn too. Its thresholds
lie 1.58 mV lower at k = -3 and 1.45 mV higher at k = +3 on average, a
shift of the shared input whose cause was not isolated here, and seed for
seed they scatter about that shift by 0.31 to 0.69 mV rms. The decision comparators' sigmas
agree within 0.11 mV. The full-scale ones read 0.17 and 0.48 mV lower here,
so the characteriser's figures are not a stand-in for row
``comparator_offset``, which stays on the ENOB bench.

The ten seeds add about 40 CPU s to a corner's characterisation against the
previous two, and the averages and draws in Python take well under a
second.

3. Estimate at tt
-----------------

The model bench ran once, at tt, with this change (``signoff sim
signoff/lane.toml model --corner tt``, worktree run of commit e2cf73d with
the characteriser's and the bench's worker counts set to 1 and the
threshold search behind the VGA run one deck at a time, local edits not
committed). Every figure is from the model, with its parameters
characterised from the schematic. The bench took 425.0 CPU s and 434.6 s of
wall time.

=============================================  ==========
figure                                         tt
=============================================  ==========
held code of the three hold runs               12
comparator sigmas k = -2, 0, +2 (mV)           7.18, 5.25, 3.85
front-end sigma (mV)                           2.12
noise at the slice (mV rms)                    6.83
largest jitter term (mV rms)                   0.83
nearest edge to its threshold (mV)             37.48
Q of the nearest edge, offsets included        4.22
log10 BER estimate (row ber_estimate)          -5.46
mean of 2000 offset draws                      -5.53
median of 2000 offset draws                    -6.59
sigmas at 0.73 times                           -6.45
sigmas at 1.65 times                           -3.63
without offsets                                -8.56
=============================================  ==========

The row is met at tt (at most -5). The review's 10^-3.8 for this eye put the
worst comparator's 10.4 mV, that of k = -3, on every comparator, while the
decision comparators measure 3.85 to 7.18 mV. The mean of the draws lies
within 0.07 decade of the analytic average, and the median chip lies a
decade lower, since the average is set by the few draws whose offsets close
an eye. At the high end of the interval the rate is 10^-3.63, so ten draws
cannot show that the lane meets 10^-5. The ss and ff corners were not run
with this change, and the hold runs printed 0 bit errors in 9.16 Mbit.
