.. ============================================================================
.. adc_thresholds.rst : slice thresholds behind the real VGA
.. ============================================================================

Slice thresholds behind the VGA
===============================

1. Failure
----------

With the VGA as the slices' source, the outer thresholds sat well outside
their ladder taps. At code 12 the errors of k = -3 to +3 were -6.2, -3.3,
-1.7, +0.2, +1.7, +3.4 and +6.2 mV at the typical corner and reached -13.4
and +13.4 mV at the fast corner. The ladder centre follows vdd while the VGA
output common mode was vdd less a fixed drop, so the two differed by +3.0 mV
(tt), +13.8 mV (ss), -8.3 mV (ff) and +20.4 mV (ss at 0 C). Every threshold
figure in this note comes from ``rxlane.thresholds.measure`` (schematic, VGA
at the given code driven as the CTLE drives it, one slice on the shared
ladder, the other three slices as capacitance), the same search that the
comparator bench runs at codes 0 and 15.

2. Cause
--------

Two effects add. Kickback moves the VGA outputs through their output
resistance while a slice decides. At k = +3 the group of inp and refp runs
near 0.54 V and the group of inn and refn near 0.36 V, so when the clock
rises the high group's tail node falls further, its gates couple more charge,
and its devices enter triode first as the regeneration pulls dl and dr down.
inp falls 15 mV and inn 11 mV, so the differential input loses about 2 mV
within 40 ps of the edge and 6 mV by the time a decision near threshold
regenerates, 100 ps after the edge. The threshold widens by that much.

A common-mode difference between the inputs and the ladder moves the outer
thresholds too. Inputs above the ladder give the high group more current
than the low group at k = +3, which narrows the threshold by about 0.5 mV
for every millivolt (0.3 mV at k = 2, 0.15 mV at k = 1, tt).

3. Fix
------

The VGA output common mode is held by a loop (Rcsp, Rcsn, Ncs, Ncr, Ntcm,
Npcd, Npco, Ccmo) to vref, a tap of the ladder half a step (15 mV at 0.7 V)
above its centre, which the ladder gives as a port. Both now come from one
divider, so they track vdd and resistor spread together. The half step sets
the common-mode narrowing against the kickback widening, because both grow
with k in the same proportion. The loop senses through its own 40 kohm
resistors, because the offset loop's 20 Mohm low-pass nodes drop tens of
millivolts of gate leakage when cold, which left the output stage off at ss
and 0 C in the first try.

The table gives the errors at code 12 for each step. The output common mode
tied to the ladder centre alone removed the common-mode part and left the
kickback widening of 6.7 to 11.4 mV.

.. table:: Threshold errors at code 12, k = -3 and k = +3, in mV

   ================  ==============  ================  ==============
   corner            VGA drop fixed  tied to centre    tied half a step above
   ================  ==============  ================  ==============
   tt                -6.2, +6.2      -8.5, +9.0        -1.6, +2.2
   ss                not run         -6.7, +7.3        -1.6, +1.8
   ff                -13.4, +13.4    -11.4, +10.8      -3.9, +3.9
   ss at 0 C         not run         not run           +0.0, -0.7
   ff at 105 C, low  not run         not run           -4.1, +4.1
   ================  ==============  ================  ==============

The comparator bench prints every threshold's error at codes 0 and 15 and
the largest of them as the project row adc_thresholds, at most 5 mV at every
corner.

At the fast corner the ENOB bench's worst draw (seed 6) rose from 2.586 to
2.738 bits and the rms threshold error over its ten draws fell from 9.21 to
8.00 mV (``signoff sim signoff/lane.toml adc_enob --corner ff``, before and
after the change).

4. What remains
---------------

The kickback is not smaller, only balanced in the thresholds. Its residue on
the VGA outputs, about 5 mV differential 130 ps after an edge near an outer
threshold, reaches the next slice's sample 125 ps later. The lane carries it,
since the real VGA drives the whole ADC there, and the model takes its
thresholds from the same search as the comparator bench.

The ENOB bench and the characteriser's timing trials drive the slice through
a resistor equal to the VGA's output resistance at 4 GHz (54 ohm a leg at
tt), which passes less of the kickback than the VGA does. With the output
common mode half a step up, the thresholds seen through that resistor are
about 3.6 mV narrower than ideal at k = +-3 (tt), where the real VGA gives
1.6 to 2.2 mV wider.
