.. ============================================================================
.. threshold_drift.rst : slow threshold shift of the coupled comparator gates
.. ============================================================================

Threshold drift of the coupled gates
====================================

1. Design
---------

Each comparator gate is coupled to its ADC input through Cc and biased at
its tap through Rb, so its DC follows the tap only with the time constant
Rb (Cc + Cgate), 1.35 us at tt on the cell as merged (8 Mohm, 165 fF).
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

==========  ===========  ==============
comparator  two windows  twenty windows
==========  ===========  ==============
k = -3      -1.272       -1.100
k = -2      -1.320       -0.997
k = 0       +0.452       +0.436
k = +2      +0.776       +1.100
k = +3      +2.455       +2.933
==========  ===========  ==============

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
corner, and the row stays on the pending list.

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

The model should carry the drift as a widening of the outer and decision
thresholds in traffic, per corner as in section 4, and not as negligible:
every corner is far above 0.3 mV. The figures are uncertain to the extent
that section 3 states.

6. Drift in the model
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
``command.log``. Its source runs are worktree runs of commit fc3aa3f
(schematic), whose largest shifts equal those of the CI run of commit
4111fa3. The shifts are given below in mV at the ADC input, positive upward.

==========  ========  ========  ========
comparator  tt        ss        ff
==========  ========  ========  ========
k = -3      -3.018    -7.805    -3.407
k = -2      -1.376    -5.276    -2.403
k = -1      -1.049    -2.635    -0.907
k = 0       -0.722    +0.007    +0.590
k = +1      +0.478    +2.567    +1.024
k = +2      +1.678    +5.128    +1.459
k = +3      +1.808    +8.019    +4.341
==========  ========  ========  ========

The bench does not measure k = -1 and +1, so each takes the mean of its two
neighbours. Their gates rest on the taps between those of k = 0 and k = +-2,
and the measured shifts grow smoothly from the centre outward at every
corner. The gates' time constants in these runs are 1.43 us at tt, 2.05 to
2.06 us at ss and 0.93 us at ff, and each bench run cost 81.6 to 83.4 CPU s.

The model applies the steady-state shift from the first symbol. The gates
reach it over a few time constants from the start of traffic, so only the
first binary steps of an acquisition see a smaller shift. At ss, where the
gates are slowest, every acquisition of the model bench raised
``agc_done`` between words 6658 and 8194 (13.3 to 16.4 us, six to eight time
constants), and the held code is set by the last linear steps. The shift was measured with the outer levels on the outer
threshold, and its dependence on the input level is not measured.

The model bench ran at each corner on commit 0a4795c with the drift and on
commit fc3aa3f without it (``signoff sim signoff/lane.toml model --corner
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
