.. ============================================================================
.. constant_gm_bias.rst : constant-gm bias attempts on the built front end
.. ============================================================================

Constant-gm bias on the built front end
=======================================

1. Failure
----------

With ss devices at 105 C and 0.665 V and R and C at 0.8 (crossing
``ss_low_rc``), code 15 of the VGA gives 7.94 dB against 10.70 dB at ss
(``make crossed``, schematic), and the loop flags a failure on a 200 mVppd
input, which lies inside its range. The tail bias is referenced to a
resistor, so every gm falls as R falls. The fix that was tried is a
constant-gm reference, which holds gm of a reference device at a fixed
multiple of 1/R, so that every gain would become a ratio of resistors.

2. Reference
------------

The reference is a beta multiplier. Nref (16 fins slvt, diode) and Nk
(64 fins slvt, K = 4) share a gate, Rk (1.65 kohm) degenerates Nk, and a
pmos_slvt mirror forces equal currents. Its start-up pulls the mirror gate
down through Nsi while na is low. The output branches feed the same 4-fin
lvt diodes as before, so every tail keeps its size. The table gives the
operating point of the reference alone (standalone ngspice operating point of
the subcircuit, schematic).

==============  ============  ==========  ===========
condition       output, uA    gm Rk       na, V
==============  ============  ==========  ===========
tt              40.4          1.359       0.242
ss              40.4          1.299       0.244
ff              50.2          1.423       0.243
ss_cold         28.7          1.292       0.249
ff_hot_low      63.7          1.335       0.234
ss_low_rc       59.7          1.104       0.281
ff_high_rc      32.3          1.639       0.223
ss_cold_low_rc  46.4          1.130       0.276
==============  ============  ==========  ===========

gm times Rk holds within 4 % over temperature at a fixed R, but spreads from
1.10 to 1.64 with R, because the reference runs in moderate inversion, where
gm Rk moves from its strong-inversion value 2(1 - 1/sqrt(K)) = 1.0 towards
its weak-inversion value ln(K) = 1.39 as the current falls. The start-up
node su sat at 9 to 10 mV in every operating point. No start-up transient
was run.

3. Attempts
-----------

Each attempt replaced the bias (and, where stated, parts of the CTLE and the
VGA) in a working copy and ran ``signoff sim signoff/lane.toml vga_ac`` at
tt, ss and ff and ``signoff sim crossed/crossed.toml vga_ac`` at the
crossings (schematic, real CTLE as source, real ADC in reset as load). The
table lists the VGA's gains of codes 0 and 15 and the gain range, in dB.
The first row is the resistor-referenced bias as built (closing sign-off run
and ``make crossed``).

=====================================  ============  ============  ============  ============  ============  ============
attempt                                tt            ss            ff            ss_cold       ss_low_rc     ff_high_rc
=====================================  ============  ============  ============  ============  ============  ============
as built, resistor bias                -4.9 / 12.6   -5.6 / 10.7   -4.6 / 12.9   -5.1 / 12.8   -7.2 / 7.9    -4.2 / 14.3
1 beta multiplier alone                -4.7 / 12.6   +2.2 / 11.3   -6.1 / 13.0   -5.7 / 12.8   +2.1 / 9.1    -6.8 / 14.2
2 with a CTLE common-mode loop         -6.8 / 12.1   -4.3 / 9.2    not run       -6.7 / 12.7   -2.9 / 5.9    -7.2 / 14.1
3 with a node-x common-mode loop       -6.2 / 12.7   -3.6 / 10.6   -6.7 / 13.1   -6.1 / 13.2   -1.7 / 8.4    -6.9 / 14.2
4 as 3, CTLE loop at 0.714 vdd         -4.5 / 13.1   -1.5 / 11.2   -5.5 / 13.5   -4.9 / 13.5   -0.0 / 8.9    -6.3 / 14.5
=====================================  ============  ============  ============  ============  ============  ============

1. With the beta multiplier alone the CTLE's load drop grows from 0.20 V to
   0.24 V at ss, its output falls to 0.42 V, and the VGA's input tail node to
   0.17 V. The tails then leave saturation, their output resistance, which
   sets most of code 0's degeneration, collapses, and code 0 rises to
   +2.2 dB at ss. The range falls to 9.1 dB at ss.
2. Bleeders of 96 fins beside the CTLE loads, driven by a common-mode loop
   towards 0.771 vdd, held the CTLE output at 0.51 to 0.57 V at every
   condition and the VGA's input tail at 0.21 to 0.33 V. Code 0 came back to
   -4.3 dB at ss, but code 15 fell to 9.2 dB there, because node x fell to
   0.38 V and left the input pair with 0.14 V of drain-source voltage and
   the first Cherry-Hooper tail in triode.
3. Bleeders of 120 fins at node x, driven by a second loop towards
   0.634 vdd, held node x at 0.42 V at every condition with 0.665 V. The
   range at ss became 14.2 dB, but the steps grew to 1.49 dB at tt and
   1.65 dB at ff, because code 0's degeneration moved with the higher input
   common mode, and ``ss_low_rc`` still gave 8.4 dB at code 15 and a range
   of 10.1 dB.
4. The CTLE loop at 0.714 vdd brought the tt steps back (1.27 dB) but cut
   the range at ss to 12.7 dB and left ff at 1.48 dB.

A fifth attempt was run only as a standalone ngspice ac deck of the CTLE and
VGA with 110 fF on each output (no ADC): as attempt 3, with the input tails
stacked two high, Rs0 lowered to 6.4 kohm so that code 0 would be set by
resistors, the output stage's tail on the reference and the output common
mode held by pmos bleeders from the existing loop. Code 0 still spread from
-6.6 dB (ff) to -1.4 dB (``ss_low_rc``) and code 15 from 6.3 to 11.0 dB,
because the stacked tails and the output stage's tail (0.14 V at ss) left
saturation at the hot conditions.

A sixth attempt, also a standalone deck of the same form, AC-coupled the VGA's
input through 1 pF to its own common mode (0.86 vdd through 10 Mohm), kept
the stacked tails and held node y by a third loop. Every tail then kept
0.16 V or more, but code 15 spread from 5.2 dB to 13.4 dB (VGA alone) over
the eight conditions. The branch ladder was not retuned for it.

None of the attempts held the VGA's locked rows (range and steps at tt, ss
and ff), so none was kept, and the bias, CTLE and VGA stay as built.

4. Analysis
-----------

The signal devices do not follow the reference. In the sixth attempt at
105 C, R at 0.8 against R at 1.2 (``ss_low_rc`` against ``ss``) raised the
input pair's current 1.46 times but its gm only 1.15 times, so gm times R
fell by 2.3 dB on every stage whose gain is gm times a load. The slvt devices
of the VGA run at 3.7 to 5 uA a fin in moderate inversion, not in velocity
saturation: a gm/Id run at ss (slvt, Vds 0.25 V, reported by the design
review of the margin lane as finding A8 and not rerun here) gives 11 to 13
per volt and d ln gm / d ln I of 0.32 to 0.40, and the attempt's own ratio
gives ln 1.15 / ln 1.46 = 0.37. gm then follows the current only as about its
0.35th power, so on a resistor-referenced bias gm times R goes as R^0.65, and
holding it would take about 3.2 times the current over the resistor spread,
with load drops that leave no headroom. The gains that must hold over the
resistor spread have to be ratios of resistors or of like transconductances
instead: code 15 degenerated well beyond gm Rs/2 = 1.6, or the outer loop's
gain raised until the VGA's gain is the ratio of the input and feedback
transconductances. The note on the VGA gain over corners gives the bandwidth
that the second costs.

The VGA's gain at the hot, low-supply conditions is also set by output
conductances that depend on headroom, not by gm times R. Code 0's
degeneration is mostly the tails' output resistance, the input pair and the
output stage lose gm near triode, and the output stage's current is set by
the output common-mode loop, which makes it resistor-referenced whatever the
bias. Every stage of the VGA stacks a tail, a device and a resistor load in
0.665 V, and with the tails on a constant-gm reference every load drop grows
about 1.3 times at 105 C and 1.25 times more at R 0.8. A constant-gm
reference therefore needs, in one change with the VGA, code 0's
degeneration set by resistors with tails of high output resistance, node x,
node y and the output held by loops whose bleeders carry the excess
current, and the output stage on the reference, with the branch ladder
retuned for the new code 0, and the gain-setting stages reworked as ratios.
That is a new VGA, and the group-delay work on the degeneration has to be
done again on it.

5. The window a fixed bias leaves
---------------------------------

The rooms bound the chain's gain at code 15 from both sides, and the bounds
fall at different conditions. At one condition the needs of 120 and
200 mVppd lie 20 log10(200/120) = 4.44 dB apart, so gain_room_200 of 1 dB at
``ss_low_rc`` and gain_room_120 of 0.5 dB at ss (same devices, temperature
and supply, R and C at 0.8 against 1.2) can both hold only if code 15's gain
over the 200 mVppd need falls by no more than 4.44 - 1 - 0.5 = 2.94 dB from
ss to ``ss_low_rc``. In the closing CI run of this revision (``gain_room``
at ss, commit cb81303, schematic) it fell by 6.98 dB: from
4.44 - 2.20 = 2.24 dB at ss (gain_room_120 2.196 dB) to -4.74 dB at
``ss_low_rc``. The termination accounts for about 1.8 dB of that (50 ohm
legs become 40 ohm), and each stage whose gain is a transconductance times a
load resistor for up to 20 log10(1.5) = 3.5 dB, less what its
transconductance gains from the larger current. No code ladder can share
out the excess, because it is a spread of the whole curve, not of a step:
keeping the rooms at every condition needs the chain's gain to follow R to
within 2.94 dB over the spread, that is a termination trimmed against an
outside reference or gains set by ratios of like elements, and no bias
current that the slvt devices accept gives the second (section 4).
