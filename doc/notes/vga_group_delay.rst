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

A second, smaller spread comes from the load. The load's own group delay
falls by 5.4 ps over the band at code 15 in reset with one ADC, and rises by
4.0 ps in evaluation with two ADCs. That 9 ps spread is common to every code,
so no code's shaping can bring all four cases below about 4.5 ps.

3. Attempts
-----------

The runs of this section used the bench's own deck (``benches/vga_ac.py``)
with an edited copy of the VGA in the netlist that ``signoff sim`` writes at
ss, both ADC states, outside signoff. The figure is the largest variation
over the codes that were run, all 16 unless stated.

====  ========================================================  ===========  ===========  ==========
run   change                                                    one ADC, ps  two ADCs, ps bw, GHz
====  ========================================================  ===========  ===========  ==========
1     switch fins times 0.35, resistors shortened by Ron        17.2                      5.42
2     switch fins times 0.2, resistors shortened by Ron         12.6                      5.42
3     run 2, 400 ohm gate leads, 200-fin MOS capacitors on t1   10.5                      5.11
      to t3
4     run 2, 250 ohm gate leads, 20 and 50 fF switched on for   9.3                       5.36
      codes 0 and 1 (codes 0 to 3 and 15)
5     run 2, output load 150 ohm and output pair 336 fins       11.4         18.3         5.49, 5.18
      (codes 0, 1, 2, 4, 8, 15)
6     run 5, switched gate capacitors for codes 0 to 5,         12.3         8.1          4.74, 4.71
      85 fF at code 0
7     run 6 with 70 fF at code 0                                6.8          6.8          5.37, 5.11
8     run 7 with switches at a third of their branch or less,   6.8          6.8          5.37, 5.10
      79 fF at code 0
====  ========================================================  ===========  ===========  ==========

In run 3 the MOS capacitors, driven from the thermometer lines themselves,
kept too much capacitance when off, and with the gate leads they took code
15's bandwidth from 5.51 to 5.13 GHz.
A switch below a fixed capacitor leaves only the switch's drain capacitance.
With 150 ohm loads and a matching output pair the output stage holds 5 GHz with
two ADCs, and the load's spread between states shrinks.

Run 4 overshot at codes 0 and 1 with one ADC, and run 6 overshot everywhere
and lost bandwidth at codes 0 and 1. Switch fins cut by 0.2 left
on-resistances up to half of a branch, so run 8 holds every switch at a third
of its branch or less (47 fins in all).

4. Fix
------

The degeneration switches are cut from 173 to 47 fins, and each branch
resistor is shortened by its switch's on-resistance at tt. Each gate lead
carries 250 ohm, and six capacitors of 15, 16, 15, 14, 11 and 8 fF a side
hang on the gates behind switches driven by inverters on t1 to t6. Each code
below 6 thus has a pole above its zero, and the residue is centred between
the four cases of section 2. The output stage runs at 150 ohm with 336 fins,
which raises the VGA's current from 3.52 to 4.22 mA at ss.

The table gives the rows at ss (``signoff sim signoff/lane.toml vga_ac
--corner ss`` and ``vga_ac_load2``, schematic, both ADC states).

====================  ==========  ==========
figure                one ADC     two ADCs
====================  ==========  ==========
gd var, ps            6.78        6.76
lowest bw, GHz        5.37        5.11
gain range, dB        16.14       16.14
steps, dB             1.03..1.14  1.03..1.14
====================  ==========  ==========

Code 0 keeps its gain within 0.01 dB at ss, and code 15 loses 0.19 dB.
The 5 ps aim is not met. The load's spread between states and loads of
section 2 sets about 4.5 ps alone.
