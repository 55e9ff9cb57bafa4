.. ============================================================================
.. vga_degeneration_zero.rst : VGA degeneration zero and group delay
.. ============================================================================

VGA degeneration zero and group delay
=====================================

1. Failure
----------

The group-delay variation from 0.1 to 4 GHz reached 34.9 ps at code 0 at the
slow corner in a standalone ngspice run of the schematic with 110 fF on each
output, against the specification's 8 ps. With the offset loop in and the
real ADC as the load, the ``vga_ac`` bench gives 28.5 ps at code 0
(schematic, ``signoff sim signoff/lane.toml vga_ac --corner ss``, with the
offset loop's injection gates low-passed), and 27.3 ps before that low-pass.
Codes 4 to 15 give 1.2 to 6.4 ps at the slow corner. Before the low-pass,
codes 5 to 15 stayed below 7.4 ps at the typical corner only, and codes 8 to
15 gave 9.0 to 10.8 ps at the slow corner (see the note on the offset-loop
doublet). The bench then printed 4.9 GHz as the zero of code 0 at the slow
corner, but that figure was the pole of the source-node ratio (section 7).

2. Cause
--------

Each source node carries about 20 fF. The source junctions of the input pair
give about half of it, and the off switches of the 15 branches add about 7 fF
through their branch halves, because a switch sized for an on-resistance below
a tenth of its branch at the slow corner has a fixed on-resistance times
capacitance per fin. At code 0 the degeneration is 3.3 kohm a side (the tails'
output resistance beside Rs0), so the time constant is about 35 ps. The gain
range fixes that resistance once the code-15 transconductance is chosen, and
the time constant then depends only on the capacitance per unit gm.

3. Attempts
-----------

Every run below was a standalone ngspice run of the schematic, with the real
CTLE as the source and 110 fF on each output.
The table lists what was changed and the slow-corner result.

=========================================  ==========  ==========  ========
change                                     gd var, ps  range, dB   bw, GHz
=========================================  ==========  ==========  ========
160 input fins, 48-fin tails, Cx 45 fF     36.2        15.2        5.07
80 input fins, 48-fin tails, Cx 45 fF      28.5        14.5        5.44
stacked tails, 80 input fins               31.1        13.7        5.39
120 input fins, 48-fin tails, Cx 40 fF     34.9        15.0        5.70
=========================================  ==========  ==========  ========

The last row is kept because it holds the gain range 1 dB above its limit and
the bandwidth 14 % above its limit. A run with every switch cut to 2 fins,
which breaks the on-resistance rule and was made only to size the effect,
reduced the low-frequency delay difference between codes 0 and 15 from 50 ps
to 34 ps.

4. Fix
------

The zero needs either a source node of about half the capacitance or a
code-dependent pole that follows it. Both are now built, and the note on the
VGA's group delay over codes, ADC states and loads gives the attempts and the
figures.

5. Later change
---------------

The top-code gain was raised for the fast corner (``vga_gain_corners.rst``,
section 5). Its larger switches load the source nodes, so the variation rose
to 36.3 ps at code 0 at ss (``vga_ac`` at ss, schematic, comparators in
reset). The row stays pending with that figure.

6. Doubled wire loads
---------------------

With each of the VGA's own wire loads doubled to 0.30 fF (``vga_ac_wire2``,
schematic, ``signoff sim signoff/lane.toml vga_ac_wire2`` at each corner),
the variation grows at every corner, while the gain range and steps move by
0.002 dB at most. The table below gives each figure with single wire loads
(``vga_ac``, run the same way) and then with doubled ones. Its zero column is
the pole of the source-node ratio, not the zero (section 7).

======  ==================  ==================  ==================
corner  zero, GHz           gd var, ps          bw, GHz
======  ==================  ==================  ==================
tt      4.60 to 4.09        33.4 to 40.9        8.94 to 8.86
ss      4.40 to 3.90        36.3 to 44.9        5.51 to 5.48
ff      5.79 to 5.15        22.4 to 28.1        14.06 to 13.91
======  ==================  ==================  ==================

The wiring of the source nodes and of the branches behind the switches
therefore counts directly against the zero, so the fix of section 4 must hold
with the routed loads.

7. Measurement of the zero
--------------------------

Up to this section the bench printed, as each code's zero, the pole of the
source-node ratio v(sp,sn)/v(inp,inn), fitted at the code with the most
degeneration and scaled to the others. That is not the zero of the
transconductance. The ratio assumes that the drain current is gm times the
gate-source voltage, while the input pair's own output conductance and body
effect carry a current that follows the source node. About 80 % of code 0's
source conductance is the output conductance of the tails and of the input
pair, so the figure was wrong by a factor of 1.6 and the attempts of section
3 were sized on it.

The bench now fits every code's gain against that of code 15 at once. The
gain is taken from the input pair's gates, behind the switched gate poles of
the low codes, so the fitted zero is the transconductance's alone. The
load and the input devices are common to all codes, so each ratio is the
ratio of two degenerated transconductances, and each of those has one zero
at R C and one pole at R C over 1 + gm R, R holding the output resistances.
The zero and pole of code 15 are shared by all 15 ratios, which fixes them
even when a code's zero coincides with that of code 15. The fit runs on the logarithm of
the ratios from 0.1 to 40 GHz, and the bench fails when its rms residual
exceeds 0.02. A unit test builds gm/(1 + gm Z_s) with
Z_s = R_s || 1/(s C_s) || r_out in numpy, and the fit returns the zero of
R_s || r_out within 1 %.

Before those poles were built, and with the comparators in reset, code 0's
zero at ss was 2.69 GHz, against the 4.40 GHz printed before, and code 4's
was 5.08 GHz (``signoff sim
signoff/lane.toml vga_ac --corner ss``, schematic). Code 15 had no zero in
the band. The bench also runs with every comparator clock held high, where
the comparators are in evaluation and load the output differently, and the
worse state counts. The table gives the slow-corner figures of the same run.

=========================  ==========  ==========
figure                     reset       evaluation
=========================  ==========  ==========
gd var at code 0, ps       36.3        40.4
gd var at code 15, ps      6.1         2.3
lowest bandwidth, GHz      5.52        5.44
=========================  ==========  ==========
