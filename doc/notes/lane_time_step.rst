.. ============================================================================
.. lane_time_step.rst : the lane transient's largest time step
.. ============================================================================

Lane time step
==============

1. Runs
-------

The lane's transient ran with steps of at most 1 ps, and ngspice took a step
of about 1 ps almost everywhere (23,855 to 23,880 points over 22 ns). It now
runs with steps of at most 2 ps. The proof compares the transistor decks of
the ``lane`` runs of commit cd986f2 at ss (both levels), tt and ff, which
used 1 ps, with the same decks rerun by ngspice with only the largest step
changed to 2 ps. Code, phase and model eye are those of each run. The figures
of both were computed by the bench's own functions from each deck's
``lane.dat``, with the clock-to-sample delay as printed (to 0.01 ps), so they
can differ from the bench's print by 0.01 in the last digit.

The table gives the 1 ps figure, then the 2 ps figure, all from the
schematic.

==============================  ===============  ===============  ===============  ===============
figure                          ss 200 mVppd     ss 800 mVppd     tt               ff
==============================  ===============  ===============  ===============  ===============
points                          23880, 12766     23874, 12637     23855, 12879     23874, 12637
errors in 128                   0, 0             0, 0             0, 0             0, 0
latency (symbols)               2, 2             2, 2             2, 2             2, 2
eye at the best phase (mV)      85.49, 85.31     70.17, 69.96     87.79, 87.77     112.69, 112.45
eye where the slices sample     84.51, 84.34     39.03, 38.96     78.85, 78.71     108.89, 108.59
early timing margin (ps)        26.16, 26.14     12.54, 12.49     30.56, 30.51     58.82, 58.69
late timing margin (ps)         34.23, 34.26     42.66, 42.71     55.65, 55.67     38.40, 38.41
model eye error (%)             0.35, 0.56       10.94, 11.27     2.44, 2.45       3.89, 3.68
energy (pJ/bit)                 0.3466, 0.3466   0.3451, 0.3451   0.4549, 0.4550   0.6187, 0.6188
latch window opens (ps)         203.8, 202.6     206.2, 204.6     140.5, 140.7     132.4, 117.8
latch window closes (ps)        607.8, 607.8     607.9, 608.0     580.6, 580.6     563.7, 563.8
deck CPU (s)                    295.2, 173.0     not run, 173.5   292.5, 181.4     not run, 194.1
==============================  ===============  ===============  ===============  ===============

The decks were run by ngspice alone, two at a time, and the CPU seconds are
theirs. The 1 ps decks at ss (200 mVppd) and tt were rerun that way for
their CPU, and gave the same figures as in their bench runs. Every received
symbol of the 168 is decided alike at ss at both levels. At
tt and ff all but received symbol 0 are, and that one is captured before
any data reaches the slices, from the latches' state at power-up. Every eye
moves by at most 0.30 mV (ff, where the slices sample), within the 1 mV that
the step must hold, and every timing margin by at most 0.13 ps.

2. Latch timing
---------------

The latch window is the one figure that moves by more than its resolution.
Its latest opening falls by 1.2 ps at ss at 200 mVppd and by 1.6 ps at
800 mVppd, and at ff by 14.6 ps, while its earliest close moves by at most
0.1 ps. A step of 2 ps on latch edges of a few picoseconds places each
crossing less exactly, and a slow decision near a threshold can resolve at
another time. The constraints of ``rx_logic`` give the slice inputs a window
from 206.7 ps to 563.7 ps, which holds the 1 ps figures of every corner, and
the 2 ps figures open earlier and close later, so they stay inside it. A
window measured at 2 ps should not set the constraints without a 1 ps run
beside it.

The doubled-wire lanes (``lane_vga2`` and ``lane_wire2``) use the same bench
and now the same step, but were not rerun at 2 ps.

3. Bench runs
-------------

The ``lane`` bench of commit 134c5d9, which carries the 2 ps step, was then
run at ss, tt and ff, one corner after another (schematic). It printed the
2 ps figures of the table above, but for 30.50 ps of early margin at tt and
108.60 mV where the slices sample at ff, where the exact clock-to-sample
delay moved the last digit.
It took 548.0 CPU s at ss with both levels, 430.4 s at tt and 471.9 s at ff,
1450.3 CPU s for the three corners, while other work shared the machine.
