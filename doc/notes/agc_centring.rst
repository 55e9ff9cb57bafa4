.. ============================================================================
.. agc_centring.rst : centring of the AGC's held code and the probe restore
.. ============================================================================

AGC centring and the probe restore
==================================

1. Failure
----------

The linear phase ended on the upper code of the pair that brackets the outer
threshold whenever a step would undo the previous one, and at any code whose
count lay within TH_LOW and TH_HIGH. The outer level then sat up to a whole
step (about 13 %) above the outer threshold, which the bit error rate budget
of the architecture plan (section 5, lever 2) does not allow.

A probe of a neighbouring code that was cut short by a change of training
state, such as the PRBS time-out that moves the lane to live, kept the
probed code. The excursion was not counted in HOLD_CHANGES, so the register
map showed a held code that had in fact moved.

2. Cause
--------

The linear phase stepped only on counts below TH_LOW or above TH_HIGH, so it
never learned the count of both codes around the centre. The phase entry
cleared the probe flag without returning to the probe's home code.

3. Fix
------

The linear phase now steps toward the centre of the window (half of the
outer symbols, a count of 4W) on every window. When a step would undo the
previous one, the two codes bracket the centre, and the phase ends on the
code whose count lies nearer the centre, stepping back once when that is the
code before. A tie keeps the upper code, so counts of none and all still
leave a whole step. The last step recorded for hold is the step that reached
the held code. A phase entry during a probe now returns to the probe's home
code and counts one change in HOLD_CHANGES. The logic bench's ``probe_cut``
case sends a retrain request during a probe, and the start state then held
code 10, the code held before the probe, with HOLD_CHANGES up from 0 to 1
(logic bench on this revision, model).

On the logic bench's main run (model, typical parameters, seed 1) 200 mVppd
now trains to code 11 with one linear step, where it held code 12 before.
Codes 11 and 12 count about 1020 and 3110 of the 4096 outer symbols, so
code 11 lies 33 counts nearer the centre. Under the manual code at the same
input and phase, with the source's noise and jitter on, code 11 made 33 bit
errors in 8192 words and code 12 made 3, while both made none with the noise
off (model, a short Verilator run outside the benches). The count centre is
therefore not the point of fewest errors on this draw, and the bit error
rate at 200 mVppd is the model bench's to judge. The logic bench's ``prbs``
and ``ramp`` cases now run with the source's noise and jitter off, so that
their error counts hold only the injected errors.

The logic bench's ``centring`` case trains 1 % below the input at which
code 10 counts half of the outer symbols. It held code 10 at a count of 1957,
with codes 9 and 11 at 218 and 3722. With the linear phase ending on the
upper code of the pair, planted in a copy, the same case held code 12 at a
count of 3682 against 1934 at code 11, and failed (logic bench on this
revision, and with the patch applied to a copy, model).

Stepping toward the centre costs windows. Training from reset at seed 1 on
the typical parameters took one linear step at 200, 300, 400, 500 and
800 mVppd, and three at 250 and 600 mVppd (``tb_agc`` run directly in
Verilator, model). At 250 mVppd the binary phase ends on code 11 at a count
of 3941, just within TH_HIGH, the linear phase steps to code 10 (2632) and
code 9 (604), and steps back to code 10. Three linear steps is the limit of
the AGC's linear-step row, which the model bench judges at every corner.

4. Weighted choice
------------------

The rule above held the code whose count lay nearer the centre, and on the
model it left the outer level up to 9.7 % from the outer threshold and made
922 bit errors in 9.2 Mbit at ff over three offset draws (model bench at ff,
commit 9f3cdfc, old comparators). Below the threshold the lower code costs
more than its distance shows. With the outer level at 3 LSB times (1 + e),
the outer eye's half opening is (1 + e) LSB and its centre lies 2e LSB off
the decision threshold at 2 LSB, so the nearer edge lies (1 - e) LSB from
the threshold for e above zero and (1 - 3|e|) LSB below it. The inner eye
only gains with e. The fewest errors therefore come from the upper code
unless the lower one lies within a third of the upper one's distance.

The linear phase now ends on the lower code only when three times its count
distance from the centre is less than the upper code's. On the same model
at ff the hold made 13, 4 and 3 bit errors in the three draws (20 in all,
against 922), and the estimated BER averaged over the draws rose from
10^-3.83 to 10^-5.49, while the worst outer level moved to 12.83 % from the
outer threshold (model bench at ff on this rule with the comparators of
commit 9f3cdfc). The row agc_centring, which weighs both sides alike, is
therefore left unmet by design, and the error rows judge the choice.

5. Attempts on the centring row
-------------------------------

The row agc_centring holds the outer level within 8 % of the outer threshold
after training. Three attempts are recorded, each a model bench run
(``signoff sim signoff/lane.toml model --corner C``), and none met it.

.. list-table:: Worst distance of the outer level from the outer threshold
   :header-rows: 1

   * - attempt
     - tt
     - ss
     - ff
     - bit errors of the three hold draws
   * - code nearer the count centre, first-cut comparators (commit 9f3cdfc)
     - 8.89 %
     - 8.94 %
     - 9.69 %
     - 0 at tt, 214 at ss, 922 at ff
   * - weighted choice, first-cut comparators
     - not run
     - not run
     - 12.83 %
     - 20 at ff
   * - weighted choice, enlarged decision and full-scale comparators
       (commit cd52310 at tt and ss; ff from the closing CI run, whose
       tt and ss figures are the same)
     - 11.22 %
     - 10.53 %
     - 12.23 %
     - 0 at tt, 0 at ss, 11 at ff (6, 3 and 2)

The enlarged comparators cut the full-scale comparators' share of the
distance, but a step of 1.03 to 1.23 dB still leaves up to 6.8 % at mid-step,
and the weighted choice accepts up to three quarters of a step above the
threshold. The row weighs both sides alike, so it stays unmet with the
weighted choice, which makes the fewest errors.

6. A centring case that tells the rules apart
---------------------------------------------

The logic bench's ``centring`` case trained only 1 % below the input at
which the lower code of the bracket counts half of the outer symbols. There
codes 11 and 12 count 1937 and 3720, 111 and 1672 from the centre of 2048,
so the lower code lies well within a third of the upper code's distance and
the weighted rule and the nearer-centre rule both hold it. A return to the
nearer-centre rule would have passed the bench.

The case now trains at a second input, where the lower code's distance lies
between a third and once the upper code's, so that the weighted rule holds
the upper code and the nearer-centre rule the lower one. A five-step
bisection between the bracket and the first input aims at a ratio of
1/sqrt(3), and the case fails unless the counts under the manual code fall
inside that band with 64 counts to spare on each. At both inputs the held
code and its neighbours are counted under the manual code, and the held code
must be the one that the weighted rule picks.

.. list-table:: Centring case, logic bench (model, typical parameters, seed 1)
   :header-rows: 1

   * - run
     - first input: held code (count)
     - second input: counts of the pair
     - second input: held code (count)
     - failed cases
   * - worktree run of this change
     - 11 (1937)
     - 1302 and 3336 at 203.452 mVppd
     - 12 (3363)
     - 0
   * - with ``centring_nearer_centre`` planted
     - 10 (1958)
     - 1295 and 3284 at 230.966 mVppd
     - 10 (1306)
     - 1 (centring)
   * - with ``centring_upper_code`` planted
     - 12 (3684)
     - 1317 and 3353 at 203.452 mVppd
     - 12 (3336)
     - 1 (centring)

With the nearer-centre rule planted, 200 mVppd trains to code 11 rather
than 12, so the bracket's pair is codes 10 and 11. At the second input
codes 10 and 11 lie 753 and 1236 from the centre, and training held code 10,
where the weighted rule holds code 11. The rule that always keeps the upper
code fails at the first input instead. The second training and the
bisection lengthen the bench's longest simulation from 74,029 to 101,413
words, and the bench took 73.7 CPU s against 63.7 before the change (worktree
runs of ``signoff sim signoff/lane.toml logic`` on a shared machine).
