.. ============================================================================
.. coupled_comparator_failures.rst : coupled comparator design failures
.. ============================================================================

Coupled comparator design failures
==================================

The coupled comparator's first cut was refined on the typical corner before
its corner runs. Each failure below gives what was seen, its cause and the
fix now in the netlist. The design itself is described in the note on the
coupled comparator.

1. Tail size written as an expression
-------------------------------------

The first cut sized its one tail as ``nfin={2*mt}``. The mismatch draws
accept a plain number or one instance parameter as a fin count, because
they are made from the cell's own line before any instance is seen, so
every drawn slice of the ENOB bench and of the characteriser would have
failed before its first deck. The tail now takes ``nfin={mt}``, and the
slice gives mt as the whole tail (10 fins for a 128-fin pair, 6 for a
64-fin pair), the sum of the two tails of the four-device cell.

2. High-pass corner above 0.2 MHz at R and C of 0.8
---------------------------------------------------

With rb of 5 Mohm and cc of 165 fF the corner 1/(2 pi rb (cc + Cgate))
computes to about 190 kHz at tt but about 290 kHz at the fast corner, where
both R and C sit at 0.8 (computed with 4.5 fF of gate, not simulated). The bias resistors are now 8 Mohm for the 128-fin pairs and
16 Mohm for the 64-fin pairs, which the comparator bench measures at
118.6 kHz and 114.9 kHz at tt (worktree run of commit 5ab66ff, schematic,
ac run of the input network in reset).

3. Outer thresholds widened by kickback and by the spread of a
--------------------------------------------------------------

The first cut's dummy devices had half the fins of their input device, which
matches Cgd on paper: two overlaps while the drain is high, and half the
channel once the drain falls and both devices conduct. Behind the VGA the
k = +-3 thresholds still sat 3.48 and 3.35 mV outside their taps at code 0
and 2.39 and 2.29 mV at code 15 (comparator bench at tt, worktree run of
commit 5ab66ff, schematic, levels stepped 220 ps before the edge as in
section 4). The widening grows with k and with the VGA's output resistance,
as kickback from the comparators far from threshold does: the gate that
faces the falling drain through the signal device's Cgd is pulled down more
than the gate that faces it through the dummy, and the difference reaches
the ADC input through cc while the comparator at threshold still decides.
Dummy devices of three quarters of the fins gave 1.77 mV in the same run
(worktree run of the change, ladder set to its new a).

At ff the three-quarter neutralisers still left 4.33 mV at code 0, 0.67 mV
inside adc_thresholds (commit 34f5c79, schematic). a fell from 0.9694 at tt
to 0.9598 there, because cc takes the capacitor spread of 0.8 and the fast
devices' gates are larger, and that alone widens k = +-3 by 1.8 mV. Dummy
devices as large as the input devices gave 3.37 mV at ff (worktree run of
the change, cc 165 fF). cc of 215 and 110 fF, 36 times the gate and
neutraliser in reset, then hold a within 0.7 % of its tt value for the
capacitor spread alone, and the outer thresholds came to 2.37 mV at ff,
1.11 mV at tt and 1.16 mV at ss (commit d208594, schematic). The bias
resistors fell to 6.5 and 13 Mohm to keep the corner.

4. Outer thresholds read narrow after a step from zero
------------------------------------------------------

Once every trial of the threshold search was reached from a zero cycle, the
comparator bench at ss read the k = +-3 thresholds 6.70 mV narrow at VGA
code 0, past the 5 mV of adc_thresholds (worktree run of commit d0f8657,
schematic). The level stepped 220 ps before its clock edge, as the held
levels had, but a step from zero is up to three times a step between
neighbouring trials. At code 0 at ss the ADC input was still at 164.6 mV,
against about 170 mV settled, when the bench read it 10 ps before the edge,
and it reached 169.6 mV 40 ps after the edge, while the comparator still
integrated. The comparator therefore tripped on a level the bench had not
read.

Each trial level now steps from zero 470 ps before its edge, early in the
zero cycle, and returns to zero 280 ps after it, with the comparators in
reset. The same bench at ss then gave 0.86 and 0.81 mV at code 0 and 0.91
and 0.93 mV at code 15 (worktree run of commit 34f5c79, schematic).

5. Sampling-instant bisection at ss
-----------------------------------

In the CI run of commit 4111fa3 the characteriser stopped every bench that
runs it at ss (lane, lane2, lane_vga2 and model) with "sampling instant:
decisions change 3 times inside the bracket". Its second proof round put
four step trials 0.8 ps apart, one after another, and comparator k = 0
decided 1, 0, 1, 0. A decision leaves part of its kick on the coupled
gates, and Rb holds it there for microseconds. A deck of alternating
conditioning and test levels at ss gave the k = 0 threshold near -0.75 mV
after a cycle that decided 0 and near +0.25 mV after one that decided 1
(scratch run at ss on the front end's measured common mode and leg
resistance, commit 76b425b, schematic). A step that crosses near the sampling instant moves the
comparator's integral by about that much in 0.8 ps, so each trial decided by
its neighbour's decision.

Every timing trial now follows one conditioning cycle at -3.75 LSB, the
deck's first trial, so each sees the same decisions before it. The slice
trials at ss then bisect the instant to 70.12 ps in four rounds, and tt and
ff give 56.85 and 45.28 ps (scratch runs of the characteriser's slice part
on commit fc3aa3f, schematic).

6. Singular matrices in afe_offset's gain table
-----------------------------------------------

In the same CI run afe_offset failed at tt and ff: its gain table altered
the VGA code between sixteen ac analyses in one deck, each operating point
fell back from plain Newton to gmin stepping, and on the way ngspice met a
singular matrix at the internal nodes of a neutraliser dummy
(n.xadc.xadc.xs2.xkm2.nnn#t), whose source and drain are one net. The project
treats that message as a failed run. The dummies are right in the cell. The
fault is the cold start, which also cost 16 CPU s a corner.

The gain table is now one deck a code, each with its own code's starts from
the bias design (front end, VGA loops and the comparators in reset with their
latch inputs low), as the gain_room bench already had, and the nominal
offset point takes the same starts. Every operating point converged on plain
Newton: op_fallbacks fell from 16 or 17 to 0 at tt, ss and ff, the bench
took 8 to 10 CPU s a corner against 21 to 43 s in the closing CI run of
commit c17cbb7, and the gains and offsets are (code 10 at 6.915 dB and 1.741 mV sigma at tt, code 12 and
2.522 mV at ss, code 10 and 1.58 mV at ff; worktree runs of commit fc3aa3f,
schematic).
