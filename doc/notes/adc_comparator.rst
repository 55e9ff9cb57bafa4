.. ============================================================================
.. adc_comparator.rst : comparator design failures and their fixes
.. ============================================================================

Comparator design failures
==========================

The comparator is a StrongARM latch with a signal pair and a reference pair,
followed by inverters and a NOR SR latch. The failures below were met while it
was sized on the typical corner and then run in one slice through 300 ohm
sources. Every figure comes from ngspice runs of the schematic: standalone
design runs and the ``comparator`` bench, with offsets computed from
per-device delvtrand sensitivities. Each failure gives the cause and the fix
that is now in the netlist.

1. Hysteresis from the SR latch
-------------------------------

A NAND SR latch was first driven directly from the two latch nodes. A NAND's
input load depends on the state it holds, so the latch node on one side was
always heavier, and a rising and a falling input staircase gave thresholds
2.5 mV apart. The SR latch now hangs on a pair of equal inverters, whose load
is the same on both sides during every evaluation, and is a NOR latch so that
the inverted set and reset are active high.

2. Starved reference devices at k = +-3
---------------------------------------

With one tail for all four input devices, the devices whose gate sits at
0.36 V at threshold k = +-3 were held off by the source node, which the
0.54 V devices set. Only two devices then carried the decision, and the
offset computed from delvtrand sensitivities rose from 7.6 mV sigma at k = 0
to 11 mV at k = 3. The devices are now grouped by the gate voltage they see
at threshold: inp with refp on one tail, inn with refn on the other. Each
group is then balanced within itself, and the offset at k = 3 is 7.8 mV sigma
at tt (8.0 mV at ss).

3. Thresholds widened by kickback
---------------------------------

Through 300 ohm a side, the charge that the input devices draw when their
tails switch depends on the signal, and the comparators that decide early
kick their inputs while a comparator near its threshold is still deciding.
With 8-fin tails the outer thresholds moved out by more than 12 mV at tt, so
the ADC behaved as if its full scale were 7 % larger. Three changes cut this:
3-fin tails, whose nodes follow their own group's gates; neutralising
capacitors of 0.8 fF from each signal gate to the opposite drain; and a
two-stage clock buffer that buys back the delay of the weaker tails.

The residual error is still outside the 5 mV that the decision test allows
(table below, one slice with 55 fF standing for the other three slices).

.. list-table:: Threshold error of one slice, 3 to 4 mV resolution
   :header-rows: 1

   * - corner
     - k = 1
     - k = 2
     - k = 3
   * - tt
     - +1.5 mV
     - +4.5 mV
     - +10.5 mV
   * - ss
     - -1.5 mV
     - -1.5 mV
     - -4.5 mV
   * - ff
     - +10 mV
     - +18 mV
     - above +28 mV

At ss and ff the input common mode is the fixed 0.45 V while the ladder centre
follows vdd (0.4275 V and 0.4725 V). Because the two device groups carry
unequal transconductance away from k = 0, that 22.5 mV of common-mode
difference moves the k = 3 threshold by 10 to 15 mV with ideal sources.
Raising the neutralising capacitors to 1.6 fF brought k = 3 to +4.5 mV at tt,
at the cost of 0.8 fF more on each input, 22 fF on each VGA output.

4. Offset of the decision and full-scale comparators
----------------------------------------------------

Only the decision comparators (k = -2, 0, +2) and the full-scale comparators
(k = +-3) set the error rate and the AGC's centring, and their untrimmed
threshold sigma is held by the ``comparator_offset`` row at 5.5 mV. The
``adc_enob`` bench takes each threshold's sigma about its own mean over its
ten fixed-seed draws (n - 1 divisor), and the row reads the worst of the
five. The cell now takes
its sizes as parameters (``mi`` fingers of 8 fins for the input and reference
devices, ``ml`` for the latch NMOS, ``mt`` tail fins and ``mp`` precharge
fins), and ``adc_slice.sp`` sets them per instance. The k = +-1 comparators
keep the first cut. The mismatch draws take each size from the drawn copy's
own ``.subckt`` line, so the ENOB bench and the characteriser give every copy
the sizes of the instance that it stands for, and the lumped load of the
other slices follows the sizes too.

The VGA is designed for twice the first cut's ADC input, which would allow
the five comparators about 2.4 times their fins. Kickback through the VGA's
output resistance limits them first. The kick charge grows with the devices,
and the larger load slows its recovery, so the outer thresholds widen. Tails
weak enough to stop it slow the decision, and the first cut's capture
timing at ss has little room for that. The sizes were tried in the order of
the table below. The thresholds come from ``signoff sim signoff/lane.toml
comparator --corner ff`` (the VGA at codes 0 and 15 as source) and the sigma
from ``signoff sim signoff/lane.toml adc_enob --corner ss`` (two workers),
both schematic. The decision delay is the slowest output edge at 5 mV of
overdrive in the comparator bench's held-level trials at ss, run alone on
the bench's deck, and the first cut gave 193.8 ps there
(``signoff sim signoff/lane.toml comparator --corner ss`` before the change).

.. list-table:: Sizes of the five comparators against the first cut
   :header-rows: 1

   * - pairs (fins)
     - latch, tail, precharge (fins)
     - worst threshold at ff
     - delay at ss
     - worst sigma at ss
   * - 152
     - 112, 7, 9
     - 6.48 mV
     - 189.8 ps
     - 8.45 mV (k = -3)
   * - 152
     - 112, 4, 9
     - 2.5 mV (code 0 only)
     - 261.1 ps
     - not run
   * - 128
     - 96, 6, 8
     - 5.63 mV
     - 188.9 ps
     - 8.96 mV (k = -3)
   * - 96
     - 72, 5, 6
     - 3.90 mV
     - 181.3 ps
     - 10.37 mV (k = -3)

Neutralising capacitors of 0.15 fF a finger in place of 0.1 fF, on 128-fin
pairs, brought the threshold at ff to 4.6 mV at code 0, but the delay at ss
grew to 231.1 ps and the capacitors took the input that the fins had saved,
so the last row of the table was kept. On the first cut the same ten draws
at ss gave 12.42, 8.85, 6.68, 4.70 and 8.20 mV for k = -3, -2, 0, +2 and +3,
computed from the thresholds that ``signoff sim signoff/lane.toml adc_enob
--corner ss`` wrote for each draw before the change. The kept sizes give
10.37, 7.25, 5.35, 3.98 and 6.93 mV. They meet ``adc_thresholds`` at ff
with 3.90 mV and the ENOB row at ss with 2.697 bits (2.659 before). At
ff (``signoff sim signoff/lane.toml adc_enob --corner ff``) the worst
sigma is 10.33 mV, again at k = -3, and the ENOB 2.818 bits. The
comparator bench at ss gave 2.70 mV for ``adc_thresholds`` (2.63 mV before)
and 181.3 ps for the slowest decision. The
ADC presents 98.8 fF on each VGA output against 72.8 fF before, estimated
at 2.6 fF for an input of 64 fins and in proportion to the fins.

The row is not met. The worst sigma is that of k = -3, and it comes mostly
from the draws that the fixed seeds give k = -3. The four input devices of k = -3 enter its
threshold as the sum of two differences, whose population sigma is twice a
device's (4.87 mV at 152 fins). Over the ten seeds those four draws give a
sample sigma of 7.72 mV at 152 fins, 1.59 times the population's, and the
latch adds to it. The figure falls as the square root of the fins, so k =
-3 would need about 340 fins a device for 5.5 mV on these seeds, more than
four times the first cut's ADC load. The pooled sigma of the five
comparators at ss is 7.1 mV at 96 fins and 6.2 mV at 128 fins. The worst
sigma of five, each from ten draws, lies about a quarter above the true
sigma, so the row needs a true sigma near 4.4 mV, which only a structure
that cuts the offset without adding input capacitance can reach.

With one ADC of the new sizes, ``signoff sim signoff/lane.toml vga_ac
--corner ss`` gave 5.35 GHz and 5.44 ps at the worst code and state
(schematic), so the VGA rows still hold. ``vga_ac_load2`` puts a second ADC
of the same sizes beside it, 197.6 fF a side against the 145.6 fF that two
first-cut ADCs presented, and ``signoff sim signoff/lane.toml vga_ac_load2
--corner ss`` gave 4.71 GHz and 11.08 ps, both in the evaluating state, so
``vga_bandwidth_load2`` and ``vga_group_delay_load2`` are not met with it.
Any growth of the ADC moves that bench past the load the VGA was designed
for, because its second load is the ADC as built rather than twice the
first cut's input.

The comparator current of the held-level trials at tt rose from 55.7 to
74.4 uA a comparator, and the slice's clock buffer from 38.4 to 43.2 uA.
Over four slices that is 0.023 pJ/bit more on vdd_adc and 0.001 pJ/bit on
vdd_clk at 16 Gb/s, an estimate from the slice alone. The lane was not run
on the new sizes.
