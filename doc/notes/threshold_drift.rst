.. ============================================================================
.. threshold_drift.rst : slow threshold shift of the coupled comparator gates
.. ============================================================================

Threshold drift of the coupled gates
====================================

1. Design
---------

Each comparator gate is coupled to its ADC input through Cc and biased at
its tap through Rb, so its DC follows the tap only with the time constant
Rb (Cc + Cgate), 1.40 us at tt (650 kohm and 2.15 pF on the decision and
full-scale comparators, section 6).
Every decision pulls charge through the gate's capacitances into the
falling tail and drains and gives most of it back in reset, and the
devices also leave a small net current on the gate (gate tunnelling and
overlap currents, which the ASAP7 cards carry). Over microseconds Rb pulls
the gate's time-averaged voltage, not its reset level, to its tap plus Rb
times the net device current. The level at which the comparator decides,
early in evaluation, therefore moves from where the short threshold
benches hold it, and it moves differently on the two gates because in
traffic they sit at different voltages.

The ``drift`` bench runs one slice on the ladder. Its inputs are ideal legs
through the VGA's output resistance a leg, measured at the corner as
``ladder_share`` measures it, with the other three slices and the input
wire as capacitance on each input. The slice clock runs at 2 GHz through
50 ohm with 20 ps edges, as in ``ladder_share``.

===================  ========================================================
source               value
===================  ========================================================
ADC inputs           common mode 1162.5 / 1750 of vdd, legs through the VGA's
                     output resistance (39.00 ohm at tt)
traffic              8 GBd PAM4, 25 ps edges, outer levels at the outer taps'
                     span over a of the k = +-3 comparators (3.00 LSB at tt)
pattern              512 random symbols (seed 23), repeated; on each of the
                     four symbol phases every level comes 32 times
start                zero differential at the operating point, then traffic
clock                one slice phase, first rising edge at 400 ps
===================  ========================================================

An ac point at 0.2 MHz from the operating point gives each gate's a and
tau from its response to its input, a j w tau / (1 + j w tau), with the
comparator in reset.

2. Measurement
--------------

The figure is the steady-state shift of each decision (k = -2, 0, +2) and
full-scale (k = +-3) threshold at the ADC input, against the operating
point with the gates at their taps, which is what the short threshold
benches see. ``threshold_drift_mv`` is the largest magnitude of the five.

For each gate the bench records the offset u = v(gate) - v(tap) and takes
off the gate's linear response to its recorded input (the high-pass of a
and tau from rest), which leaves the kick of the decisions and the slow
charge. The pattern repeats every 64 ns, so the kick is the same in two
adjacent windows of one pattern and the window means differ only by the
slow charge. With the net current of the traffic constant, that charge
settles as one exponential from the start of traffic t0,

    r(t) = r_inf - D exp(-(t - t0) / tau),

and the two window means (8.34 to 72.34 ns and 72.34 to 136.34 ns) give r_inf
and D. D is the gate's move from the short benches' state to steady
state, and the threshold shift is (D_n - D_p) / a, a being the mean of the
two gates', since the comparator decides the sign of
a vd - (refp - refn) + (u_p - u_n). The bench also prints, for each gate,
its offset at the operating point, its mean in evaluation and in reset
over the second window, the cycle mean at the start of traffic
(r_inf - D) and in steady state (r_inf).

This is the net-charge method rather than five time constants: the
windows give the net rate at which charge reaches the gate, devices and
Rb together, and D is that rate times tau. A run of five time constants
(about 6.8 us at tt) would cost about 4,400 CPU s a corner at the rate of
the 2 us run of section 3.

3. Proof against a long run
---------------------------

A run at tt of 20 windows (1.29 us, about one time constant; worktree run
of commit d471c23, schematic, ``DRIFT_WINDOWS=20``, 841.7 CPU s) fits the
same exponential to all 20 window means by least squares. Its first two
windows are the short run's.

==========  ===========  ===============
comparator  two windows  twenty windows
==========  ===========  ===============
k = -3      -1.272       -1.100
k = -2      -1.320       -0.997
k = 0       +0.452       +0.436
k = +2      +0.776       +1.100
k = +3      +2.455       +2.933
==========  ===========  ===============

The two agree within 0.5 mV, not within the printed resolution, so the
short method is good to about 0.5 mV a comparator: enough to tell the
figures from the 1 mV row, not enough to resolve 0.3 mV. An earlier long
run (before commit d471c23) wrote PWL times to five digits, which moved the
symbols' edges by 10 ps past 100 ns and 100 ps past 1 us and bent every
gate's settling near 1 us; its figures are not used. A run of five time
constants was not made.

4. Figures
----------

The figures are worktree runs of commit d471c23 (schematic), on the cell
as merged from the comparator's revision 5ab66ff. Each shift is in mV at
the ADC input, positive upward.

=====================  ========  ========  ========
figure                 tt        ss        ff
=====================  ========  ========  ========
drift_km3_mv           -1.272    -12.881   -2.656
drift_km2_mv           -1.320    -8.158    -2.195
drift_k0_mv            +0.452    +0.518    +0.157
drift_kp2_mv           +0.776    +9.232    +2.654
drift_kp3_mv           +2.455    +13.636   +2.773
threshold_drift_mv     2.455     13.636    2.773
outer_level_mv         180.08    170.09    190.72
vga_leg_ohms           38.97     71.32     24.44
tau of a gate (ns)     1352      1930      873
                       to 1358   to 1948   to 877
op_fallbacks           0         0         0
bench_cpu_s            83.0      83.3      86.3
=====================  ========  ========  ========

Every threshold but k = 0 moves outward, so the slice's span widens in
traffic, by up to 13.6 mV at ss (105 C). The row's 1 mV is missed at every
corner on that cell. Section 6 gives the cell that meets it, and section 7
shows that these figures, and those of section 5, carry a large error of
the transient's Newton tolerance.

5. Kick and net charge
----------------------

A scratch deck on the first cut saw the gates of a k = +3 comparator 14
and 19 mV below their taps in evaluation, 1.9 ns after the clock started.
The bench splits that up. At tt on the merged cell (the run above) the
gates of k = +3 sit at these offsets from their operating point, in mV:

================================  ========  ========
offset                            p gate    n gate
================================  ========  ========
evaluation, mean                  -13.411   -16.333
reset, mean                       -1.108    -2.599
cycle mean at the start           -8.496    -10.643
cycle mean in steady state        +6.646    +6.889
move of the decision level (D)    15.141    17.531
================================  ========  ========

About 12 and 14 mV of the evaluation dip is the phase's own kick and
returns in reset. No part of it is lost charge, but the kick holds each
gate's cycle mean 8.5 and 10.6 mV below its tap, and Rb pulls the cycle
mean, not the reset level, back to the tap. The devices also leave a net
current on each gate, which holds the steady cycle mean about 6.7 mV above
the tap (about 0.8 nA through 8 Mohm). The decision level of each gate
therefore rises by 15 to 18 mV over a few time constants. The threshold
moves by the difference of the two gates' moves over a: at tt 2.15 mV of
the 2.39 mV difference is the unequal kick of the two gates, which sit at
different voltages in traffic, and 0.24 mV the unequal net current. At ss
the net current dominates: the n gate of k = +3, which rests at r_p3 and
swings highest, reaches a steady cycle mean of +17.6 mV against +5.5 mV on
the p gate, and 12.2 of the 13.4 mV difference comes from it.

At ss most of this breakdown is an error of ngspice's default Newton
tolerance, as section 7 shows. At tt and ff the kick is real.

6. Changes of the cell
----------------------

Three changes of the cell were tried. Each ran first on the drift bench at
ss, the corner of the largest figure, in a copy of the worktree at commit
fc3aa3f that held the change (schematic), with the ladder's ``coupling`` set
to the change's a at tt. The table gives each comparator's shift at ss in mV
as the bench prints it.

======  ================================================  ======  ======  ======  ======  =======  ======
change  cell                                              k = -3  k = -2  k = 0   k = +2  k = +3   row
======  ================================================  ======  ======  ======  ======  =======  ======
none    as merged, Cc 215 and 110 fF, Rb 6.5 and 13 Mohm  -7.805  -5.276  +0.007  +5.128  +8.019   8.019
1a      Cc 860 and 440 fF, Rb 1.625 and 3.25 Mohm         -1.946  -1.240  -0.039  +1.301  +2.047   2.047
1b      Cc 2.15 and 1.1 pF, Rb 650 kohm and 1.3 Mohm      -0.767  -0.493  -0.014  +0.521  +0.821   0.821
2a      neutraliser a capacitor of 0.035 fF a fin         -5.571  -2.899  +0.155  +3.384  +5.928   5.928
2b      dummies of 4 fins a finger                        -8.959  -5.064  +0.364  +7.017  +10.359  10.359
2c      no neutraliser                                    -1.297  -0.819  +0.502  +1.868  +1.850   1.868
3       1a with no neutraliser                            -0.641  -0.498  +0.051  +0.597  +0.706   0.706
======  ================================================  ======  ======  ======  ======  =======  ======

Change 1 raises Cc and lowers Rb by one factor on all seven comparators, so
the high-pass corner stays where it was. The kick that reaches a gate is its
charge over Cc + Cgate, and Rb times any net current falls with Rb, so each
gate's move falls by the factor. The figure follows it, 3.9 times lower for
a factor of 4 and 9.8 times lower for 10. At the default tolerance change
1b meets the row at every corner, as the table below gives (commit
e63e013), and change 1a misses it at ss.

Change 2 aimed at the unequal moves of the two gates. On the merged cell at
ss the kick starts both gates of k = +3 at nearly one cycle mean (-5.95 and
-6.12 mV), and their moves differ because the gate on the higher tap settles
7.5 to 7.7 mV above the other. A capacitor in place of each dummy (2a, 4.48
fF on a 128-fin pair, the mean of the gate and neutraliser a fin) carries no
gate current, yet left a gap of 6.1 to 6.5 mV. Dummies of half the fins (2b)
widened it to 7.9 to 9.3 mV. With no neutraliser (2c) the two gates settle
within 0.6 mV of each other and the figure falls to 1.868 mV, but the
drains' differential kick then reaches the input. No form of change 2 meets
the row, and section 7 shows that at ss the gap it aimed at is mostly a
numerical error of the traffic run.

Change 3 combines 1a with no neutraliser, for a quarter of the capacitance
of 1b. It gives 0.706 mV at ss (slice load computed without the dummies),
but the comparator bench at ss puts the outer thresholds 5.4 mV from their
places (threshold_error_max_mv, against 1.14 mV on the merged cell and 0.6
mV on 1b), which misses adc_thresholds, so it was not run at tt and ff.

The cell of change 1b was run at every corner, and on the rows that its load
and its coupling touch, at commit e63e013 (schematic) unless noted.

==================  ======  ======  ======
figure              tt      ss      ff
==================  ======  ======  ======
drift_km3_mv        -0.288  -0.767  -0.450
drift_km2_mv        -0.208  -0.493  -0.315
drift_k0_mv         -0.110  -0.014  +0.039
drift_kp2_mv        +0.235  +0.521  +0.242
drift_kp3_mv        +0.270  +0.821  +0.439
threshold_drift_mv  0.288   0.821   0.450
tau of a gate (ns)  1401    2016    897
op_fallbacks        0       0       0
bench_cpu_s         86.8    82.2    87.2
==================  ======  ======  ======

At ss the ADC bench gives comparator_offset_mv 4.82 (at most 5.5) and
adc_enob 2.925 bits (at least 2.5), and vga_ac gives bw_min_ghz 5.24 and a
group delay of 7.906 ps (at most 8), against 5.27 GHz and 7.516 ps on the
merged cell (vga_ac at ss, commit fc3aa3f). The group delay rises at code 4
in the evaluating state, with the ADC's load on each VGA output up from
220.3 to 228.3 fF as the benches compute it from the slice, and its margin
to the row is 0.09 ps. The comparator bench gives a of 0.99725 at tt and
threshold_error_max_mv of 1.09, 0.6 and 1.34 at tt, ss and ff, with
high-pass corners of 113.7 kHz at tt and 177.4 kHz at ff, and one of its
operating points fell back to gmin stepping at tt and one at ff. The rows
that are already missed with a heavier VGA load move the same way at ss:
vga2_group_delay from 10.325 to 10.716 ps (vga_ac_wire2),
vga_bandwidth_load2 from 4.574 to 4.517 GHz and vga_group_delay_load2 from
17.088 to 17.443 ps (vga_ac_load2), the first figure of each on commit
fc3aa3f. The afe_offset, ladder_share and lane benches were not rerun on
this cell.

Once the bench ran its traffic at the tighter tolerance of section 7,
change 1a met the row at every corner as well, with 2.5 times less
capacitance than 1b, so change 1a is the cell (commit 7e1ed51, ladder
``coupling`` 0.9932). The table below gives it at every corner, in mV at
the ADC input, from worktree runs of commit a0769bf, whose cell and drift
bench are those of commit 7e1ed51 (schematic).

==================  ======  ======  ======
figure              tt      ss      ff
==================  ======  ======  ======
drift_km3_mv        -0.386  -0.201  -0.709
drift_km2_mv        -0.244  -0.121  -0.534
drift_k0_mv         -0.007  -0.008  -0.012
drift_kp2_mv        +0.256  +0.108  +0.534
drift_kp3_mv        +0.404  +0.182  +0.709
threshold_drift_mv  0.404   0.201   0.709
tau of a gate (ns)  1406    2021    902
op_fallbacks        0       0       0
bench_cpu_s         106.9   101.6   118.6
==================  ======  ======  ======

On the same commit at ss the ADC bench gives comparator_offset_mv 4.84 and
adc_enob's worst draw above 2.5 bits, the comparator bench gives
threshold_error_max_mv 0.6 with a of 0.99465 and a corner of 78.8 kHz on
k = +3, and vga_ac gives 5.247 GHz and 7.866 ps (schematic). The ADC's
load on each VGA output is 226.9 fF as the benches compute it from the
slice.

The capacitors are ideal in the schematic, because the kit has no
capacitor device. A slice holds 10.4 pF of them and an ADC 41.6 pF, and no
layout is drawn. The bottom plate of each should face the gate, where its
parasitic only lowers a, which the ladder's ``coupling`` follows, rather
than the ADC input, where it would load the VGA.

7. Newton tolerance of the traffic run
--------------------------------------

The bench scales the difference of two window means by about tau over the
window (31 at ss), so 0.01 mV of error in a window mean is 0.3 mV of move.
At ngspice's default reltol of 1e-3 the gate's charge does not balance. On
the merged cell at ss the window means of the k = +3 gate on r_p3 rise by
0.505 mV in 64 ns, which needs 2.1 nA into its 262 fF, while Rb carries 0.70
nA, and 0 V sources in series with the gates of its input device and dummy
read 0.007 and 0.040 nA over the first window (0.093 nA at most on any
device of k = -3, 0 and +3).

The bench's traffic decks were rerun by ngspice with only reltol or the
largest step changed, and the figures were computed by the bench's own
functions with the a and tau of the same bench run. The table gives each
comparator's shift in mV on the merged cell at ss (commit fc3aa3f,
schematic).

======  ========  ======  ======  ======  ======  ======
reltol  max step  k = -3  k = -2  k = 0   k = +2  k = +3
======  ========  ======  ======  ======  ======  ======
1e-3    5 ps      -7.805  -5.276  +0.007  +5.128  +8.019
1e-3    2 ps      -0.218  -0.137  +0.021  +0.133  +0.201
1e-3    1 ps      -0.955  -0.622  -0.028  +0.655  +0.948
1e-4    5 ps      -0.081  -0.047  +0.001  +0.045  +0.076
1e-5    5 ps      -0.043  -0.027  +0.000  +0.026  +0.041
1e-5    2 ps      -0.040  -0.030  +0.000  +0.029  +0.040
======  ========  ======  ======  ======  ======  ======

At the default reltol no step gives a settled figure, and at 1e-4 and 1e-5
the figure agrees within 0.04 mV. At 1e-5 the kick starts the gates of k =
+3 at -0.84 and -0.70 mV, and both settle within 0.2 mV of their taps, so
the kick means and the net currents that the default tolerance gives at ss
(about -6 mV, and 0.4 to 1.4 nA) are its errors. The table below gives the
worst shift at every corner, in mV, from the same decks with 5 ps steps.

===================  ======  =======  =======  =======
cell                 reltol  tt       ss       ff
===================  ======  =======  =======  =======
merged (fc3aa3f)     1e-3    3.018    8.019    4.341
merged (fc3aa3f)     1e-4    1.487    0.081    2.020
merged (fc3aa3f)     2e-4    not run  not run  2.588
change 1b (e63e013)  1e-3    0.288    0.821    0.450
change 1b (e63e013)  1e-4    0.168    0.083    not run
change 1b (e63e013)  2e-4    not run  not run  0.337
===================  ======  =======  =======  =======

At tt and ff the kick is real at the tighter tolerance. On the merged cell
the gates of k = -3 start 0.86 mV apart at tt and 2.37 mV at ff, and the
figure misses the row there by 1.5 to 2.6 times. The cell of change 1b meets
it at every corner at either tolerance. On the merged cell the default
tolerance was also run with largest steps of 2 and 1 ps at tt (3.239 and
5.834 mV) and at ff (11.246 and 2.550 mV), and it settles no better there.

At reltol 1e-5 the operating point fails at tt and ff on the merged cell,
and at 1e-4 it fails on the cell of change 1b at ff, which is why those runs
use 2e-4. A deck at 1e-4 took 90 to 125 s of wall time against 81 s at 1e-3,
with two other decks on the machine. The long run of section 3 used the
default tolerance as well, so its agreement with the two windows proves the
fit and not the solution.

The bench now runs its traffic deck at reltol 1e-4. The deck starts from
node sets of the coupling deck's operating point, which the default
tolerance solves, and from there the tighter tolerance converged at every
corner on the cell of change 1a. Its steps then fall below 1e-16 s at
times, so the traffic data are written to 14 digits, because wrdata's nine
repeat a time and the bench refuses a time axis that does not rise. A run
at 1e-4 took 102 to 119 CPU s a corner against 82 to 87 s at 1e-3.

8. Drift in the model
---------------------

The model's slice thresholds carry the drift. The characteriser takes each
comparator's threshold from its search behind the VGA, with the gates at
their taps, and adds that comparator's shift at the corner from
``model/params/drift.csv`` before it writes the parameter file. The hold,
the training and the BER estimate's eye therefore all see the drifted
thresholds, and the parameter file says so in its second comment line. A
corner that is not in the table stops the characteriser before its first
deck, so a crossed corner needs a drift run of its own before the model can
run there. ``model/params/tt.par``, on which the logic bench runs, was not
regenerated and carries no drift.

The table is generated by ``make drift-table`` from one drift bench run a
corner (``signoff sim signoff/lane.toml drift --corner X``), reading the
five figures ``drift_km3_mv`` to ``drift_kp3_mv`` from each run's
``command.log``. Its source runs are the worktree runs of commit a0769bf
in section 6, on the cell of change 1a with the traffic at reltol 1e-4
(schematic). The shifts are given below in mV at the ADC input, positive
upward.

==========  ========  ========  ========
comparator  tt        ss        ff
==========  ========  ========  ========
k = -3      -0.386    -0.201    -0.709
k = -2      -0.244    -0.121    -0.534
k = -1      -0.126    -0.065    -0.273
k = 0       -0.007    -0.008    -0.012
k = +1      +0.124    +0.050    +0.261
k = +2      +0.256    +0.108    +0.534
k = +3      +0.404    +0.182    +0.709
==========  ========  ========  ========

The bench does not measure k = -1 and +1, so each takes the mean of its two
neighbours. Their gates rest on the taps between those of k = 0 and k = +-2,
and the measured shifts grow smoothly from the centre outward at every
corner. On this cell every shift is under 1 mV, so the model's figures
barely move with it, but the table keeps the model on what the bench
measures.

The model applies the steady-state shift from the first symbol. The gates
reach it over a few time constants from the start of traffic, so only the
first binary steps of an acquisition see a smaller shift. At ss, where the
gates are slowest, every acquisition of the model bench raised
``agc_done`` between words 6658 and 8194 (13.3 to 16.4 us, six to eight time
constants), and the held code is set by the last linear steps. The shift was measured with the outer levels on the outer
threshold, and its dependence on the input level is not measured.

The runs below were made before the cell changed, on the merged cell and
a table from its drift runs at the default tolerance (commit fc3aa3f, up to
8.019 mV at ss), which section 7 shows to be mostly a numerical error at
ss. They show how the model answers a drift of several millivolts. The
closing CI run gives the model's rows on the cell and table of this
revision. The model bench ran at each corner on commit 0a4795c with the
drift and on commit fc3aa3f without it (``signoff sim signoff/lane.toml model --corner
X``, model, parameters characterised from the schematic). Its rows are
given below, without the drift (taps) and with it (drift). Every row of the
locked limits is met in every run, row ``agc_centring`` is missed in every
run (pending), and the three hold runs held the same code in both runs of a
corner (12 at tt, 13 at ss, 14 at ff).

=========================  ======  ======  ======  ======  ======  ======
row                        tt      tt      ss      ss      ff      ff
                           taps    drift   taps    drift   taps    drift
=========================  ======  ======  ======  ======  ======  ======
agc_binary_min, max        4, 4    4, 4    4, 4    4, 4    4, 4    4, 4
agc_linear                 3       3       3       3       2       2
agc_hold                   0       0       0       0       0       0
agc_hold_words             100030  100030  100032  100032  100030  100030
agc_in_range               0       0       0       0       0       0
agc_fail                   1       1       1       1       1       1
agc_hold_changes           0       0       0       0       0       0
agc_centring (%)           10.88   10.82   9.84    9.99    12.12   12.61
hold_bit_errors            0       0       1       0       3       2
ber_estimate (log10)       -6.590  -6.455  -5.610  -6.958  -6.470  -6.672
tt_par_vga_gain (dB)       0.0005  0.0005
outer threshold (mV)       180.54  182.95  170.17  178.08  191.41  195.28
need at 200 mVppd (dB)     9.345   9.460   8.010   8.405   11.476  11.650
=========================  ======  ======  ======  ======  ======  ======

The wider outer span raises each need by 0.12 to 0.40 dB without moving
the code that 200 mVppd holds. The BER estimate moves with the nearest
edge's distance to its threshold. At ss that edge lies below the k = +2
threshold, which the drift moves 5.13 mV away from it (31.27 to 36.40 mV),
and at tt the k = 0 threshold moves 0.72 mV toward it (38.54 to 37.82 mV).
The estimate on the same eyes with the gates at their taps, printed as
``ber_estimate_taps_log10``, equals the run without the drift at every
corner. The hold's error counts (0 to 3 bits in 9.16 Mbit) change by at
most one bit a draw between the runs.

The lane bench trains on the model as well. At ss it held code 13 at 200
mVppd and code 3 at 800 mVppd, at bench phases of 50.00 and 43.75 ps, both
with the drift (commit 2deb85e) and without it (commit fc3aa3f), so every
lane row at ss came out the same in the two runs (``signoff sim
signoff/lane.toml lane --corner ss``, schematic). The lane bench was not run
at tt or ff.
