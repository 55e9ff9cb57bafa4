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
Runs of code 0 at ss with parts of the degeneration removed, on the bench's
deck outside signoff as in section 3, show where the source-node capacitance
comes from. The table gives the variation at code 0
with the comparators in reset.

=============================================  ==========
change at code 0                               gd var, ps
=============================================  ==========
none                                           36.3
every branch removed                           2.1
every switch removed, resistors kept           3.0
every switch cut to one fin                    5.4
wire loads of the branch midpoints removed     28.0
=============================================  ==========

The off switches are therefore nearly all of it. Each one hangs its drain
capacitance on the source node through its branch half, and with the
on-resistance held under a tenth of the branch, 173 fins hang there at code 0.
The input pair and the tails add little.

A second, smaller spread comes from the load. In run 8 of section 3, the
group delay at code 15 at ss falls by 5.4 ps over the band in reset with one
ADC, and rises by 4.0 ps in evaluation with two ADCs. That 9 ps spread is
common to every code, so no code's shaping can bring all four cases below
about 4.5 ps.

3. Attempts
-----------

Runs 1 to 8 used the bench's own deck (``benches/vga_ac.py``) with an edited
copy of the VGA in the netlist that ``signoff sim`` writes at ss, both ADC
states, outside signoff. Runs 9 to 11 are ``signoff sim signoff/lane.toml
vga_ac --corner ss`` and ``vga_ac_load2``. The figure is the largest
variation over the codes that were run, all 16 unless stated, and the
bandwidth is the lowest, with one ADC and then two.

====  ========================================================  ============  ============  ==========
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
      plate to ground
10    run 9 without the 200 kohm, output tail 288 fins          6.8           6.7           5.36, 5.09
11    run 10 with branches 1 to 6 lengthened by 2 to 3.3 %      6.8           6.8           5.36, 5.09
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
vref at ss. The 200 kohm resistors of run 9, added to give the switched
plates a dc path, formed a doublet near 50 MHz with the 79 fF and added
1.7 ps at codes 3 to 6 with two ADCs in evaluation. The
plates need no dc path, since the off switch's leakage holds them at ground.

Run 10 left the step from code 0 to code 1 at 1.306 dB at ss_cold, as the
first cut did. Run 11 lengthens branches 1 to 6 so that each of the six low
steps falls by about 0.02 dB, which takes it to 1.28 dB there.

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

The pole is set by a resistor and a capacitor, while the zero is set by the
tails' output resistance and the devices' capacitance, so the two move apart
away from ss. Between ss and tt the pole rises 1.44 times and code 0's zero
1.12 times. The rows are set at ss and hold there, but at tt and ff the low
codes are left under-compensated with two ADCs or doubled wires.

The first table gives the rows' figures at the locked corners, each the
worse of the two ADC states, from ``signoff sim signoff/lane.toml BENCH
--corner C`` for the benches ``vga_ac``, ``vga_ac_load2`` and
``vga_ac_wire2`` (schematic). The rows on group delay and bandwidth are set at
ss, and the other corners are shown for the tracking.

======  ==========  ==========  ==========  ==========  ==========  ==========  ============
corner  gd var, ps  gd var, ps  gd var, ps  bw, GHz     bw, GHz     range, dB   steps, dB
        one ADC     two ADCs    wires x2    one ADC     two ADCs
======  ==========  ==========  ==========  ==========  ==========  ==========  ============
tt      7.51        13.31       13.85       8.41        7.89        17.40       1.13..1.21
ss      6.84        6.82        7.03        5.36        5.09        16.12       1.04..1.12
ff      6.66        9.71        10.81       12.78       11.09       17.56       1.14..1.21
======  ==========  ==========  ==========  ==========  ==========  ==========  ============

The second table gives ``vga_ac`` at the crossings, from ``signoff sim
crossed/crossed.toml vga_ac --corner C`` (schematic). The source column is the
input pair's source node with the comparators in reset, the input tail's drain
voltage under today's resistor-referenced bias. The doubled ADC load and
doubled wires were not run at the crossings.

==============  ==========  ==========  ==========  ============  ==========  ===========  ==========
crossing        gd var, ps  bw, GHz     range, dB   steps, dB     code 0, dB  code 15, dB  source, V
==============  ==========  ==========  ==========  ============  ==========  ===========  ==========
ss_cold         5.93        6.06        17.89       1.14..1.28    -5.10       12.79        0.222
ff_hot_low      5.13        9.97        15.71       1.03..1.09    -5.46       10.25        0.239
ss_low_rc       3.66        7.89        14.54       0.94..1.05    -7.17       7.37         0.237
ff_high_rc      5.33        7.47        18.84       1.20..1.33    -4.17       14.67        0.252
ss_cold_low_rc  7.62        9.32        16.35       1.04..1.17    -5.99       10.36        0.224
==============  ==========  ==========  ==========  ============  ==========  ===========  ==========

At ff_high_rc the steps from code 2 to 4 reach 1.31 and 1.33 dB, against
1.267 dB at most in the first cut, so vga_step_max misses there. Fast devices
at 0 C and 0.735 V with R at 1.2 give the one-fin switches of branches 1 to 4
a third less on-resistance against their resistors than at tt, and those
branches gain conductance.

5. Later change
---------------

Branches 3 and 4, whose steps were the two largest at ff_high_rc, now take
two-fin switches, each branch half lengthened by half the on-resistance that
the second fin removes. Two fins on branches 1 to 4 brought ff_high_rc to
1.29 dB but raised ss_cold_low_rc to 8.12 ps, so branches 1 and 2 keep one
fin. The table gives ``vga_ac`` after the change (``signoff sim
signoff/lane.toml vga_ac`` at tt, ss and ff and ``signoff sim
crossed/crossed.toml vga_ac`` at the crossings, schematic, worse of the two
ADC states), and ``vga_ac_load2`` and ``vga_ac_wire2`` at ss.

==============  ==========  ==========  ==========  ============
condition       gd var, ps  bw, GHz     range, dB   steps, dB
==============  ==========  ==========  ==========  ============
tt              7.83        8.41        17.40       1.13..1.20
ss              6.84        5.36        16.13       1.04..1.13
ff              6.87        12.78       17.56       1.15..1.20
ss_cold         6.40        6.06        17.89       1.14..1.28
ff_hot_low      5.32        9.97        15.71       1.03..1.09
ss_low_rc       3.85        7.90        14.56       0.93..1.05
ff_high_rc      5.76        7.48        18.83       1.21..1.30
ss_cold_low_rc  7.86        9.32        16.36       1.03..1.19
ss, two ADCs    6.73        5.09        16.13       1.04..1.13
ss, wires x2    7.03        5.32        16.12       1.04..1.13
==============  ==========  ==========  ==========  ============

The largest step at ff_high_rc is 1.295 dB, 5 mdB inside its limit.

Code 0 stays within 0.02 dB of its first-cut gain at tt, ss and ff, and code
15 within 0.04 dB at tt and ff. Code 15 loses 0.20 dB at ss, where the larger
on-resistance of the smaller switches counts most. The 5 ps aim is not met at
ss. The load's spread between states and loads of section 2 sets about 4.5 ps
alone, and the low codes are centred on it at ss.
