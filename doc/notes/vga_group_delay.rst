.. ============================================================================
.. vga_group_delay.rst : VGA group delay over codes, ADC states and loads
.. ============================================================================

VGA group delay over codes, ADC states and loads
================================================

1. Failure
----------

With the comparators in reset, the group-delay variation from 0.1 to 4 GHz
reached 36.3 ps at code 0 at ss against the specification's 8 ps, and 40.4 ps
with the comparators in evaluation. With a second ADC on the output it reached
47.3 ps, and the lowest bandwidth fell to 4.77 GHz in evaluation
(``signoff sim signoff/lane.toml vga_ac --corner ss`` and ``vga_ac_load2``,
schematic, before any change below).

2. Cause
--------

The gain ratio against code 15 puts the zero of code 0 at 2.69 GHz at ss.
Runs of code 0 at ss with parts of the degeneration removed show where the
source-node capacitance comes from. The table gives the variation at code 0
with the comparators in reset.

=============================================  ========================================================  ============  ============  ==========
run   change                                                    one ADC, ps   two ADCs, ps  bw, GHz
====  ========================================================  ============  ============  ==========
1     switch fins times 0.35, resistors shortened by Ron        17.2                        5.42
2     switch fins times 0.2, resistors shortened by Ron         12.6                        5.42
3     run 2, 400 ohm gate leads, 200-fin MOS capacitors on t1   10.5                        5.11
      to t3
4     run 2, 250 ohm gate leads, 20 and 50 fF switched on for   9.3                         5.36
      codes 0 and 1 (codes 0 to 3 and 15)
5     run 2, output load 150 ohm, output pair 336 fins, output  11.4          18.3          5.49, 5.18
      tail 360 fins (codes 0, 1, 2, 4, 8, 15)
6     run 5, switched gate capacitors for codes 0 to 5,         12.3          8.1           4.74, 4.71
      85 fF at code 0
7     run 6 with 70 fF at code 0                                6.8           6.8           5.37, 5.11
8     run 7 with switches at a third of their branch or less,   6.8           6.8           5.37, 5.10
      79 fF at code 0
9     run 8, output tail 260 fins, 200 kohm from each switched  6.6           8.4           5.33, 5.07
      plate to ground (``signoff sim``)
10    run 9 without the 200 kohm, output tail 288 fins          6.8           6.7           5.36, 5.09
      (``signoff sim``)
====  ========================================================  ============  ============  ==========

In run 3 the MOS capacitors, driven from the thermometer lines themselves,
kept too much capacitance when off, and with the gate leads they took code
15's bandwidth from 5.51 to 5.13 GHz. A switch below a fixed capacitor leaves
only the switch's drain capacitance. With 150 ohm loads and a matching output
pair the output stage holds 5 GHz with two ADCs.

Run 4 overshot at codes 0 and 1 with one ADC, and run 6 overshot everywhere
and lost bandwidth at codes 0 and 1. Switch fins cut by 0.2 left
on-resistances up to half of a branch, so run 8 holds every switch at a third
of its branch or less (47 fins in all).

The 360-fin output tail of runs 5 to 8 stalled the operating point at ff with
the comparators in reset. Each code needed gmin and source stepping, and one
ff run took over 5 minutes. The stall grows with the tail's size. With 288
fins two steppings failed over three codes, with 320 fins 28, and with 360
fins 32 over a single code. A 260-fin tail leaves the output 2.6 mV above
vref at ss. The 200 kohm resistors of run 9,
added to give the switched plates a dc path, formed a doublet near 50 MHz with
the 79 fF and added 1.7 ps at codes 3 to 6 with two ADCs in evaluation. The
plates need no dc path, since the off switch's leakage holds them at ground.

4. Fix
------

The degeneration switches are cut from 173 to 47 fins, and each branch
resistor is shortened by its switch's on-resistance at tt. Each gate lead
carries 250 ohm, and six capacitors of 15, 16, 15, 14, 11 and 8 fF a side
hang on the gates behind switches driven by inverters on t1 to t6. Each code
below 6 thus has a pole above its zero, and the residue is centred between
the four cases of section 2. The output stage runs at 150 ohm with 336 fins
and a 288-fin tail, which raises the VGA's current from 3.52 to 4.20 mA at ss
and leaves the output 1.7 mV above vref there.

RESULTS_TABLES
