.. ============================================================================
.. coupled_comparator.rst : the coupled two-device StrongARM comparator
.. ============================================================================

Coupled comparator
==================

Each comparator of the flash ADC is a StrongARM latch with a two-device
input pair. The gate of each input device is coupled from the ADC input
through a capacitor cc and biased at a ladder tap through a resistor rb: the
p gate (gp, driven from inp) rests at refn and the n gate (gn, from inn) at
refp. The comparator therefore decides the sign of a (inp - inn) -
(refp - refn), where a = cc / (cc + Cgate), and comparator k trips at
(r_pk - r_mk) / a. At its threshold both gates sit at one voltage for every
k, so the offset is that of two devices and the latch, and the ladder
carries only the bias current of the resistors. Dummy devices neutralise the
kickback, and the SR latch hangs on buffer inverters as before.

1. Sizes
--------

The decision comparators (k = -2, 0, +2) and the full-scale ones (k = +-3)
set the error rate and the AGC's centring, so their pairs are twice the size
of the k = +-1 pairs. The table gives one comparator of each size as placed
in the slice.

.. list-table:: Comparator sizes
   :header-rows: 1

   * - device
     - k = -3, -2, 0, +2, +3
     - k = +-1
     - reason
   * - input devices Nsigp, Nsign
     - 128 fins (8 x 16)
     - 64 fins
     - 2.65 mV sigma a device at 128 fins, about 3.9 mV for the pair at the input
   * - neutralisers Nnp, Nnn
     - 128 fins (8 x 16)
     - 64 fins
     - as large as the input device, which holds the kickback widening of the outer thresholds to 2.4 mV at ff, where three quarters left 4.3 mV (section 4)
   * - coupling capacitors Ccp, Ccn
     - 860 fF
     - 440 fF
     - 145 times the gate and neutraliser in reset (5.9 and 3.0 fF at tt), so that a is 0.993 for both sizes; four times what the division needs, because the slow charge that traffic leaves on a gate falls as 1 / cc at one corner (threshold drift note, section 6)
   * - bias resistors Rbp, Rbn
     - 1.625 Mohm
     - 3.25 Mohm
     - rb (cc + Cgate) near 1.40 us, so the high-pass corner stays under 0.2 MHz at R and C of 0.8
   * - tail Ntl
     - 10 fins
     - 6 fins
     - the two tails of the four-device cell in one
   * - latch NMOS, precharge
     - 72 fins, 6 fins
     - 48 fins, 4 fins
     - unchanged from the four-device cell

2. Coupling gain and high-pass corner
-------------------------------------

The comparator bench runs an ac analysis of one comparator of each size in
reset, on the ladder's taps, and prints the gain from each input to its gate
at 1 GHz (a) and the frequency where that gain has fallen by 3 dB. The
threshold is set in reset, because the input level is held on the gates
before the clock rises and both halves then change alike at threshold. The
table gives both figures for each corner, from the comparator bench runs
listed in section 7 (schematic). The fast corner has R and C at 0.8, so its
corner is the one that the 0.2 MHz limit binds.

.. list-table:: Coupling gain and high-pass corner, comparator in reset
   :header-rows: 1

   * - corner
     - R and C
     - a, 128-fin
     - a, 64-fin
     - corner, 128-fin
     - corner, 64-fin
   * - tt
     - 1.0
     - 0.97319
     - 0.97313
     - 111.7 kHz
     - 109.0 kHz
   * - ss
     - 1.2
     - 0.97894
     - 0.97886
     - 77.9 kHz
     - 76.1 kHz
   * - ff
     - 0.8
     - 0.96471
     - 0.96469
     - 173.4 kHz
     - 169.3 kHz
   * - ff_high_rc
     - 1.2
     - 0.97619
     - 0.97618
     - 77.8 kHz
     - 76.0 kHz
   * - ss_cold_low_rc
     - 0.8
     - 0.96873
     - 0.96861
     - 173.5 kHz
     - 169.4 kHz

The table holds the cell with 215 and 110 fF couplers. On the cell with
2.15 and 1.1 pF couplers (commit e63e013) the comparator bench gives a of
0.99725, 0.99785 and 0.99636 (128 fins) and 0.99725, 0.99784 and 0.99635
(64 fins) at tt, ss and ff, with corners of 113.7, 78.9 and 177.4 kHz (128
fins) and 111.1, 77.2 and 173.5 kHz (64 fins). On the cell as built, with
860 and 440 fF couplers (commit 7e1ed51), it gives a of 0.99465 and
0.99463 at ss with corners of 78.8 and 77.0 kHz (worktree run of commit
a0769bf, schematic), and the closing CI run gives every corner. The crossed
corners were not rerun on either.

In evaluation the input devices and neutralisers conduct and the gate
capacitance roughly doubles (a of 0.947 at tt with the clock held high, an
ac run of the input network alone), so the VGA sees a load that changes with
the clock, as it did with the four-device comparators.

3. Ladder
---------

The signal reaches the gates divided by a, so the taps step 30 mV x a around
the same 0.45 V centre at the same 0.4 mA, and the thresholds referred to the
ADC input stay at k x 60 mV x vdd / 0.7. The ladder takes a as a fixed
design value, 0.9932, the tt figure of the cell with 860 fF couplers
computed from the 5.93 fF of gate and neutraliser that the 2.15 pF cell's
a of 0.99725 gives. Over the corners a moves by about +0.15 % at ss and
-0.23 % at ff, two and a half times the 2.15 pF cell's +0.06 % and
-0.09 %, so the k = +-3 thresholds move by under 0.5 mV. On the cell with
215 fF couplers, whose figures section 2 gives, a moved by +0.59 % and
-0.87 %, which narrowed the k = +-3 thresholds by about 1.1 mV at ss and
widened them by about 1.6 mV at ff (section 4 gives the thresholds as
measured).

4. Thresholds, kickback and the neutralisers
--------------------------------------------

The comparator bench finds each threshold of one slice behind the real VGA,
at codes 0 and 15, by bisection on held levels. Every trial level steps from
zero early in the cycle before its own and returns to zero after the
decision, so the coupled gates store nothing at the operating point and the
levels integrate to about zero. The bench fails unless every threshold lies
within half an LSB of its own tap, which a mirrored threshold (the gates'
bias resistors on the wrong taps) does not.

The table gives the outer thresholds and the largest error of the fourteen
at each corner (adc_thresholds allows 5 mV), and at the two crossings where
the four-device comparators gave 9.17 and 5.42 mV.

.. list-table:: Threshold errors behind the VGA, mV
   :header-rows: 1

   * - corner
     - k = -3, code 0
     - k = +3, code 0
     - k = -3, code 15
     - k = +3, code 15
     - largest of all 14
   * - tt
     - -0.64
     - +0.50
     - -1.11
     - +1.02
     - 1.11
   * - ss
     - +0.21
     - -0.25
     - +0.41
     - -0.38
     - 1.16 (k = +2, code 0)
   * - ff
     - -2.37
     - +2.18
     - -2.27
     - +2.11
     - 2.37
   * - ff_high_rc
     - -0.16
     - -0.10
     - +0.47
     - -0.68
     - 1.22 (k = +-2)
   * - ss_cold_low_rc
     - -1.30
     - +1.24
     - -1.80
     - +1.32
     - 1.80

The widening that grows with k is kickback from the comparators far from
their thresholds, which reaches the ADC input through cc and the VGA's
output resistance while the comparator at threshold still decides. With
neutralisers of half the input device's fins the k = +-3 thresholds sat
3.5 mV wide at tt, and with three quarters 4.33 mV at ff with cc of 165 fF.
Neutralisers as large as the input devices, with the larger cc that holds a
near its tt value, leave at most 2.4 mV at ff. Part of that is a itself,
0.87 % below the ladder's design value there, which widens k = +-3 by about
1.6 mV (section 3). At ss the higher a narrows them by about 1.1 mV, and the
outer thresholds sit within 0.4 mV. The steps and their runs are in the
note on the coupled comparator's design failures, section 3.

5. Offset
---------

The ENOB bench draws ten fixed-seed mismatch sets on one slice behind the
VGA's output resistance and finds every threshold of every draw by held
levels, each reached by a step from zero. The comparator_offset row takes
the largest sample sigma of the five decision and full-scale comparators.

The table gives each comparator's sigma and the row's figure at each corner
(adc_enob runs of section 7, schematic). comparator_offset allows 5.5 mV.

.. list-table:: Threshold sigma over ten draws, mV, and the worst ENOB
   :header-rows: 1

   * - corner
     - k = -3
     - k = -2
     - k = -1
     - k = 0
     - k = +1
     - k = +2
     - k = +3
     - comparator_offset
     - adc_enob
   * - tt
     - 4.18
     - 2.77
     - 3.99
     - 3.73
     - 4.15
     - 4.42
     - 4.77
     - 4.77
     - 2.896 bits
   * - ss
     - 4.08
     - 2.85
     - 4.12
     - 3.17
     - 4.03
     - 4.17
     - 4.52
     - 4.52
     - 2.893 bits
   * - ff
     - 4.14
     - 2.89
     - 4.09
     - 3.95
     - 4.22
     - 4.50
     - 5.00
     - 5.00
     - 2.910 bits

The pair alone gives sqrt(2) x 30 mV / sqrt(128) / a = 3.85 mV for a true
sigma, and the latch adds little. On the first tt run of the ENOB bench
(first cut with half-size neutralisers), the fourteen thresholds of draws 1
and 2 each lay within 1.9 mV of the input pair's drawn offset difference
divided by a, the rest being the latch, the mean error and the search's
resolution (a comparison of the bench's thresholds with its draw records).
A sample sigma from ten draws lies within 0.73 to 1.65 times the true one
(90 %), and on these seeds the drawn pairs of k = -3 and +3 alone give
sample sigmas of 4.5 and 5.0 mV (computed from the draw records), so the
row reads 4.5 to 5.0 mV although the true sigma is about
3.9 mV. Its margin to 5.5 mV is as much a property of these seeds as of the
design.

6. Wire loads
-------------

No layout is drawn, so the nets that run between cells carry loads estimated
from an assumed route length at an assumed 0.2 fF/um, in place of the local
0.15 fF. Both are written in units of the local load, so that the doubled
wire benches double them.

.. list-table:: Route-length wire loads
   :header-rows: 1

   * - net
     - route
     - load
     - cell
   * - ADC inputs inp, inn
     - along the four slices, about 50 um
     - 10 fF each
     - adc
   * - slice clock clk
     - past the seven comparators, about 15 um
     - 3 fF
     - adc_slice

The single-slice benches place the other three slices and the input wire as
one capacitor on each input. rxlane/slice_sizes.py gives a comparator's load
as cc in series with its gate, neutraliser and wire, at 0.035 fF a fin of
gate and neutraliser, the mean of the reset and evaluation figures of
section 2 (0.0225 and 0.047 fF). That is 8.7 fF for a 128-fin comparator,
4.4 fF for a 64-fin one and 220 fF on each VGA output for one ADC and its
wire. In reset alone the ADC presents about 149 fF, against 98.8 fF for the
four-device comparators.

7. Runs
-------

Every figure above comes from the schematic, with ``signoff sim`` of one
bench at one corner in a worktree at the commit given. The evaluation-state
a and the per-fin gate figures come from ac runs of the input network alone,
outside any bench. The three comparator runs together took 337 CPU s where
the four-device comparators took 224 s, because every trial now follows a
zero cycle; no transient was shortened.

.. list-table:: Runs behind the figures of this note
   :header-rows: 1

   * - bench
     - corner
     - commit
     - CPU s
     - figures
   * - comparator
     - tt
     - d208594
     - 108.2
     - sections 2 and 4
   * - comparator
     - ss
     - d208594
     - 113.3
     - sections 2 and 4
   * - comparator
     - ff
     - d208594
     - 115.3
     - sections 2 and 4
   * - comparator
     - ff_high_rc (crossed/crossed.toml)
     - d208594
     - 98.0
     - sections 2 and 4
   * - comparator
     - ss_cold_low_rc (crossed/crossed.toml)
     - d208594
     - 104.2
     - sections 2 and 4
   * - adc_enob, two workers
     - tt
     - d208594
     - 616.9
     - section 5
   * - adc_enob, two workers
     - ss
     - d208594
     - 594.0
     - section 5
   * - adc_enob, two workers
     - ff
     - d208594
     - 581.5
     - section 5
