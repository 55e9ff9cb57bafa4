.. ============================================================================
.. agc_fail_threshold.rst : code-15 failure threshold of the AGC
.. ============================================================================

AGC failure threshold at code 15
================================

1. Failure
----------

The ``model`` bench at the fast corner flagged an AGC failure for every
200 mVppd acquisition (three offset draws), so the lane could not train there.
Training reached code 15 and counted 1670 to 1726 full-scale codes a window,
41 % of the 4096 outer symbols, below TH_FAIL (2048, half of them) for four
windows in a row.

2. Cause
--------

At the fast corner the termination's legs are 40 ohm, so the pads see about
1.1 dB less than at the typical corner, and the outer thresholds sit at
+-195 mV because the ladder follows vdd. Through the whole chain on the model,
code 15 puts the outer level at 187.9 mV at the best phase, so 200 mVppd needs
11.66 dB of VGA gain against 11.34 dB at code 15 (``model`` bench at ff, need
run at codes 14 and 15). The outer level sits 7 mV below its threshold, and
noise and intersymbol interference still carry 41 % of the outer symbols over
it. A threshold near half of the outer symbols called this a failure. A
120 mVppd input lies at least 2.9 dB below code 15 at every corner on the
same runs, where the count is near zero.

3. Fix
------

Lowering TH_FAIL to a quarter of the outer symbols was tried first. It let
the 200 mVppd input at ff hold code 15, but once code 15 had been raised
(below) a 120 mVppd input at tt held code 15 too, and the logic bench's
``fail_120`` case failed. TH_FAIL is back at half of the outer symbols.

The fix is in the VGA. Code 15 was raised by 1.4 to 1.6 dB at every corner
with code 0 held (``vga_gain_corners.rst``, section 5). The ``model`` bench at
ff then gives code 15 at 12.94 dB against a need of 11.69 dB for 200 mVppd
(1.25 dB of room) and 16.60 dB for 120 mVppd (3.65 dB of room), and every
AGC row holds there (``model`` bench at ff, model).

While this was traced, a PRBS lock that timed out was found to end the
training as an AGC failure, so 800 mVppd at a poor sampling phase flagged one.
Live data need not be PRBS, so that time-out now leaves the held code live
with ``prbs_lock_o`` low. A retry at code 15 could also reach hold before its
fourth failing window and clear agc_fail for a moment, so agc_fail now clears
only once a retry has held its code for 2M windows (logic bench case
``fail_120``).

The first sign-off run after these changes still missed agc_fail at tt. Two
of three 120 mVppd draws counted between TH_LOW and TH_FAIL at code 15, the
linear phase ended there and raised agc_done, and the ``model`` bench's
failure case stopped at agc_done, before hold counted its four failing
windows. The linear phase now ends at code 15 only on a count of at least
TH_FAIL, and the failure case runs on through hold to its word limit.
