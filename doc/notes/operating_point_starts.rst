.. ============================================================================
.. operating_point_starts.rst : operating points that converge on plain Newton
.. ============================================================================

Operating points from the bias design
=====================================

1. Failure
----------

At tt and ff nearly every operating point of ``vga_ac`` and of the
characteriser's decks spent its 1000 plain Newton iterations (``itl1``)
without converging and then converged by dynamic gmin stepping. ngspice
notes each such fallback in the log ("Starting dynamic gmin stepping"),
and every bench now prints their number as ``op_fallbacks``. Before this
change ``vga_ac`` at tt took 34 fallbacks, one for each code's ac analysis
in each clock state, and 138 CPU s (commit 5e46d1e, worktree run at tt,
schematic). The characteriser at tt took 86 fallbacks and 228 CPU s
(``python -m rxlane.characterise --corner tt``, same commit).

2. Cause
--------

Plain Newton starts every node at 0 V. Solves from the full gmin solution
converge in 4 iterations, so the starts alone decide it. Removing groups of
node starts one at a time over tt, ss and ff with the clocks high and low
left these as needed: the VGA core (nodes x, y, the tails, the feedback
sources and the gates), the chain's common modes (pads, CTLE output, VGA
output, vref and the bias gates), the ladder taps, the slice clocks and
each comparator's d and latch nodes. With those from the bias design the
first operating point converged in 18 to 211 iterations at every corner.

Each later code's analysis after an ``alter`` of the thermometer still took
939 iterations at ff. The six inverters that drive the VGA's gate-pole
switches flip with the code, and a start in the wrong state costs Newton
hundreds of iterations (all low, all high and midway starts of code 5 at ff
gave 223 and 475 iterations and a fallback to gmin stepping; the code's own gave 22 with the CTLE's
source and tail nodes started as well). A nodeset cannot follow an
``alter``, so each code now runs in a deck of its own with its own starts.

The comparators' SR latch outputs get no start. With the clocks high at ff
the latches of the two 64-fin comparators settle in the other state from
tt, and a start from the tt state failed.

3. Fix
------

``rxlane/nodesets.py`` holds the bias design at 0.7 V and scales it by the
corner's vdd. ``vga_ac`` and the characteriser's chain, VGA, curve, offset
and slice decks, and the threshold decks of ``rxlane/thresholds.py``, start
from it, one deck a VGA code where the code changes. The characteriser's
offset decks also tighten reltol to 1e-5 (section 4). The comparator-offset
draws of the characteriser are left as they were.

4. Proof
--------

``vga_ac`` runs (``signoff sim signoff/lane.toml vga_ac --corner C``,
schematic) against the closing CI run's figures in ``doc/values.csv``:

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - op_fallbacks
     - CPU s
     - row figures
   * - commit 5e46d1e
     - tt
     - 34 (from the logs)
     - 138.2
     - as closing
   * - worktree run, starts with alter
     - tt
     - 0
     - 45.7
     - as closing
   * - worktree run, starts with alter
     - ff
     - 0
     - 419.1
     - as closing
   * - commit b80446f
     - ss
     - 0
     - 17.3
     - as closing
   * - commit b80446f
     - ff
     - 0
     - 15.7
     - as closing

The ff run of b80446f printed all 162 figures equal to the worktree run
with alter. Through ``rx_term`` (commit 2030a6d) the three VGA benches took
no fallback and 160 CPU s over their corners: ``vga_ac`` 19.3, 17.7 and
18.2 s at tt, ss and ff, ``vga_ac_wire2`` 18.4, 23.7 and 18.3 s, and
``vga_ac_load2`` 45.1 s at ss. At tt the row figures are equal, and the reset state's own
figures move in their last digit (for example ``reset_bw_code00_ghz``
11.755 to 11.759 GHz, ``reset_gain_code00_db`` -4.816 to -4.817 dB). With
the clocks low the comparators' tail nodes float on leakage and the 10
Gohm shunt, and ngspice's reltol of 1e-3 leaves them defined to about
0.5 mV; the two solutions differ there by 0.2 mV.

The characteriser (``python -m rxlane.characterise --corner C``, schematic)
against the same command on commit 5e46d1e, both on this machine with other
work beside them, so the CPU seconds are good to about 20 %. The runs after
are worktree runs of this change with the offset decks' reltol of 1e-5
(below).

.. list-table::
   :header-rows: 1

   * - corner
     - op_fallbacks before
     - after
     - CPU s before
     - after
   * - tt
     - 86
     - 10
     - 228
     - 131
   * - ss
     - 69
     - 2
     - 157
     - 151
   * - ff
     - 86
     - 4
     - 227
     - 129

The fallbacks left are the two comparator-draw decks, which this change
does not touch, and the offset decks of mismatch seed 2 at tt and ff and of
seed 7 at tt. Every parameter of the model files moves by less than 5e-4 of its
largest value.

An offset is a few microvolts between two outputs near 0.47 V, and ngspice's
reltol of 1e-3 let a Newton solve from the bias design stop 15 uV from the
answer where the gmin path had stopped within 2 uV: seed 1 at ss, code 15,
gave a closed-loop offset of 3.529762 mV against 3.515033 mV before, and
3.515035 mV with reltol 1e-5 or 1e-6 (3.515031 mV for the old deck at
1e-6). The offset decks now run at reltol 1e-5, and at ss and ff every
offset figure is then equal to the one before.

These printed figures still move, each in its last digit: at tt
``char_vga_leg_ohms`` 39.21 to 39.18 ohm, ``char_t_output_small_ps``
157.47 to 157.62 ps, ``char_t_sample_ps`` 48.13 to 48.12 ps,
``char_threshold_k-3_mv`` -181.51 to -181.50 mV,
``char_vga_offset_in_sigma_mv`` 7.210 to 7.211 mV, the VGA's worst fit
error 1.625 to 1.626 % and its lowest curve slope 0.9961 to 0.9962; at ss
``char_threshold_k-3_mv`` -171.65 to -171.67 mV and
``char_threshold_k-2_mv`` -114.51 to -114.52 mV; at ff
``char_t_output_small_ps`` 117.20 to 117.19 ps. They come from operating
points that both methods leave within reltol: the comparators' floating
tail nodes with the clocks low, and in the threshold decks the VGA's
output at time zero (9 nV apart at ss). Tighter tolerances on the
transients were not tried, because they would cost far more than the
fallbacks did.

The threshold decks are also the ``comparator`` bench's. At tt (``signoff
sim signoff/lane.toml comparator --corner tt``, schematic) it took 1
fallback against 18 on commit 5e46d1e, in its own slice deck, and 97.5
against 92.7 CPU s. Its figures are equal but two, each in its last digit:
``threshold_error_km3_code0_mv`` -3.02 to -3.01 mV and
``threshold_error_km2_code0_mv`` -1.14 to -1.13 mV, so ``adc_thresholds``
reads 3.01 mV where the closing run read 3.02 mV. ss and ff were not run.

``model/params/tt.par`` as committed was not made by the characteriser of
commit 5e46d1e: that commit's own run gives 25 VGA taps where the file
holds 21, so the new runs were compared with that run, not with the file.

Comparator draws and drawn front ends
=====================================

1. Failure
----------

After the starts above, the model bench at tt still printed
``op_fallbacks`` = 30. Each deck of the characteriser's comparator draws
(the ten mismatch seeds and the undrawn set, each in its coarse stair and
its first proof) fell back once, and the offset decks of mismatch seeds 2
and 7 fell back twice, once for the closed-loop operating point and once
for the open-loop transient's.

2. Cause
--------

The draw decks had no starts at all. With the clock low each comparator is
in reset and its SR latch's set and reset inputs are both low, so the latch
is a pair of cross-coupled inverters with two stable states. From gmin
stepping, several latches came out balanced midway (outputs near 0.34 V at
tt). Starting the ladder, the clock buffer, the precharged nodes and the
latch's inputs and pull-up nodes converged at tt but not for seed 5 at ff.
Starting the latch outputs as well, in either state, converged there too.
Both states are valid, and the first trial of every deck is a warm-up
whose decision is not read, so the start holds every output at a 0.

A drawn preamplifier moves the offset loop's nodes by tens of millivolts:
seed 2 at tt holds the preamplifier's drains at 0.485 and 0.468 V where the
undrawn one holds 0.429 V. Plain Newton from the bias design did not converge
on seed 2 even with 1000 iterations, nor with the loop's filter and
preamplifier nodes also started at their bias-design values. Started from the
undrawn deck's solved operating point at the same code, seeds 2 and 7
converged first time at both codes.

3. Fix
------

``rxlane/nodesets.py`` gives the starts of a comparator in reset and of a
clock buffer, and the draw decks start from them and from the ladder's
taps. The undrawn offset deck now runs at codes 0 and 15 and writes its
operating point, and every seed's deck at a code starts from it.

4. Proof
--------

The model bench at tt (``signoff sim signoff/lane.toml model --corner tt``,
schematic), a worktree run of this change on commit 47bb11d, against the
integration's run of the same command made shortly before that commit, on a
tree that differs from it in nothing that the model bench runs:

.. list-table::
   :header-rows: 1

   * - run
     - op_fallbacks
     - characteriser CPU s
     - bench CPU s
   * - before
     - 30
     - 148.0
     - 413.9
   * - this change
     - 0
     - 158.4
     - 460.2

All 194 printed figures but the CPU and wall times are equal, among them
every ``char_threshold_k*_sigma_mv``, ``char_slice_offset_sigma_mv`` 6.043 mV,
``char_fe_offset_sigma_mv`` 2.123 mV, ``char_vga_offset_in_sigma_mv``
7.211 mV, ``ber_estimate_log10`` -5.464 and ``agc_centring_max_pct`` 11.22.
The fallbacks had been cheap, because these decks keep ngspice's 100
iterations, and the CPU seconds moved with the machine's load (the model's
cases, which the change does not touch, took 236.7 and 267.9 s).

At ss and ff the offset decks and the draw decks of the undrawn set and all
ten seeds ran alone, with the characteriser's own functions, on commit
47bb11d and on the worktree with this change (schematic). Their stair
centres are the ideal thresholds and the VGA gains the threshold search's
guess, so the figures are these runs' own, not the model's.

.. list-table::
   :header-rows: 1

   * - corner
     - fallbacks before
     - after
     - CPU s before
     - after
   * - ss
     - 22
     - 0
     - 83.2
     - 66.7
   * - ff
     - 24
     - 0
     - 72.2
     - 65.0

Of the 77 thresholds printed to 1 uV at each corner one moved, seed 3's
``k0`` at ss, 11.383 to 11.384 mV. The seven threshold sigmas and the pooled
slice offset sigma computed from them, and the front-end offset sigma, are
equal to their printed resolution (at ss 10.143, 7.243, 7.607, 5.389, 4.360,
3.982 and 6.351 mV, pooled 5.797 mV, front end 3.314 mV at code 15; at ff
10.072, 7.115, 7.426, 5.166, 4.583, 3.904 and 6.293 mV, pooled 6.054 mV,
front end 1.829 mV). The input-referred VGA offset sigma moved by 0.1 uV,
below its printed 1 uV, at both corners.

The whole characteriser (``python -m rxlane.characterise --corner C``,
schematic) then ran at ss and ff on commit 47bb11d and on the worktree with
this change. It took 22 and 24 fallbacks before and none after, and 82.5 and
68.0 s of wall time before against 61.1 and 60.8 s after (CPU seconds were
not recorded). Every printed figure is equal at both corners. The model
files differ only in the two offset sigmas, by under 0.1 uV:
``vga_offset_in_sigma_v`` 7.164880 to 7.164790 mV at ss and 7.278733 to
7.278793 mV at ff, ``fe_offset_sigma_v`` 3.313896 to 3.313936 mV and
1.828775 to 1.828766 mV.
