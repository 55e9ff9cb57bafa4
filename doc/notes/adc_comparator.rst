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
