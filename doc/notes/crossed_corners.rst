.. ============================================================================
.. crossed_corners.rst : block benches at the crossed corners
.. ============================================================================

Crossed corners
===============

1. Corners
----------

The specification allows a supply of 0.7 V +-5 %, a junction temperature of
0 to 105 C and a +-20 % spread of every resistor and capacitor. The locked
slow corner ties slow devices to 105 C, 0.665 V and high R and C, and the
locked fast corner ties fast devices to 0 C, 0.735 V and low R and C. The
crossed corners of ``crossed/crossed.toml`` break those ties, each value at
one end of its range. R and C move together, as in the locked corners.

The table gives each crossing and the reason it was chosen.

==============  =======  =====  ======  ========  =============================================
crossing        process  vdd    temp    R and C   reason
==============  =======  =====  ======  ========  =============================================
ss_cold         ss       0.665  0 C     x 1.2     slow devices at their highest threshold with
                                                  the least supply: tail headroom, regeneration
ff_hot_low      ff       0.665  105 C   x 0.8     fast devices, hot and starved of supply, with
                                                  the low resistors that set the bias currents
ss_low_rc       ss       0.665  105 C   x 0.8     slow devices with low R: least gm times R, so
                                                  least gain and peaking
ff_high_rc      ff       0.735  0 C     x 1.2     fast devices with high R: most gain and the
                                                  largest steps; high R and C at the highest
                                                  supply is the slowest centre-tap settling
ss_cold_low_rc  ss       0.665  0 C     x 0.8     added: slow devices at 0 C carrying the
                                                  larger currents of low R
==============  =======  =====  ======  ========  =============================================

The fifth crossing was added because it leaves the CTLE's tails and the
tail of the VGA's first Cherry-Hooper stage less drain voltage than any of
the first four. A standalone ngspice operating point of the bias,
termination, CTLE and VGA (code 0, 110 fF on each output, schematic) gives
the nodes below. At 800 mVppd it proved milder than ss all the same, because
its 80 ohm termination also cuts the pad swing (section 3.2).

==============  ============  ============  ============  ============
corner          CTLE tail     CTLE output   VGA input     VGA stage 1
                node, V       common, V     tail node, V  tail node, V
==============  ============  ============  ============  ============
tt              0.212         0.500         0.239         0.193
ss              0.207         0.483         0.236         0.179
ff              0.229         0.516         0.250         0.211
ss_cold         0.181         0.492         0.224         0.171
ff_hot_low      0.219         0.477         0.241         0.187
ss_low_rc       0.192         0.508         0.241         0.156
ff_high_rc      0.244         0.499         0.251         0.236
ss_cold_low_rc  0.168         0.513         0.228         0.151
==============  ============  ============  ============  ============

Splitting R from C is allowed by the ranges and was not run.

2. Runs
-------

``make crossed`` runs ``crossed/run.py``, which calls ``signoff sim
crossed/crossed.toml BENCH --corner C -j 1`` for each bench and crossing, two
at a time unless ``--jobs`` says more. Each run has its own folder
``build/crossed/C/BENCH``, with the signoff output in ``sim/``, the printed
log in ``sim.log`` and the exit status in ``exit``. The script writes
``crossed/results.md``, which holds every figure that each run printed and
every row of the bench against its limit. A run whose log, figures or values
are missing or garbled, whose exit status disagrees with its rows, or whose
ngspice operating point came from the transient fallback is marked as failed
to run, and its figures are not judged. The configuration lies outside
signoff/, so CI never runs it.

The benches run are ``rx_term`` (rx_term), ``ctle_ac`` (bias, ctle),
``vga_ac`` (vga), ``comparator`` (comparator, clk_buf, ref_ladder, with the
VGA as the source of its threshold search) and ``levels`` (CTLE and VGA at
800 mVppd, row rlm_800). ``afe_offset`` was left out: at ss_cold its gain
table took 6 minutes and each of its 20 draws about 1.9 minutes, so about 45
minutes a crossing.

The figures below come from ``make crossed`` (``--jobs 4``, 19 minutes) on
the first cut of the VGA, with the VGA's output common mode held to the
ladder's vref. Every figure in this note comes from the schematic. A first
pass on the design before that change is summarised in section 3.1.

3. Results
----------

This section records the first pass, on the first cut of the VGA. Section 5
gives the rerun on the redesigned VGA.

The table lists every run. All 25 ran to their end from a converged
operating point. The rows that apply are vcm_settle (rx_term), the five VGA
rows (vga_ac), adc_thresholds (comparator) and rlm_800 (levels). ctle_ac has
no row.

==============  ==========  ======================================================  ==============================
crossing        bench       figures                                                 rows
==============  ==========  ======================================================  ==============================
ss_cold         rx_term     settling 898.1 us, termination 120 ohm                  met
ss_cold         ctle_ac     dc -2.85 dB, 3.47 dB at 4 GHz, peaking 6.31 dB at       no row
                            4.00 GHz, 1.44 mA, 9.3 % compression at 420 mV
ss_cold         vga_ac      range 17.92 dB, steps 1.131 to 1.306 dB, bandwidth      vga_step_max by 0.006 dB,
                            6.27 GHz, group delay 46.83 ps                          vga_group_delay by 38.8 ps
ss_cold         comparator  thresholds within 1.06 mV, 0 decision errors            met
ss_cold         levels      rlm_800 1.003                                           met
ff_hot_low      rx_term     settling 605.2 us, termination 80 ohm                   met
ff_hot_low      ctle_ac     dc -3.30 dB, 1.08 dB at 4 GHz, peaking 5.62 dB at       no row
                            7.62 GHz, 2.35 mA, 12.2 % compression
ff_hot_low      vga_ac      range 15.94 dB, steps 1.018 to 1.122 dB, bandwidth      vga_group_delay by 11.1 ps
                            10.71 GHz, group delay 19.06 ps
ff_hot_low      comparator  thresholds within 4.33 mV, 0 decision errors            met
ff_hot_low      levels      rlm_800 0.878                                           rlm_800 by 0.072
ss_low_rc       rx_term     settling 605.2 us                                       met
ss_low_rc       ctle_ac     dc -3.10 dB, 0.41 dB at 4 GHz, peaking 4.31 dB at       no row
                            6.95 GHz, 1.96 mA, 16.4 % compression
ss_low_rc       vga_ac      range 15.13 dB, steps 0.901 to 1.103 dB, bandwidth      vga_group_delay by 11.3 ps
                            8.31 GHz, group delay 19.27 ps, code 15 at 7.94 dB
ss_low_rc       comparator  thresholds within 1.80 mV, 0 decision errors            met
ss_low_rc       levels      rlm_800 0.828                                           rlm_800 by 0.122
ff_high_rc      rx_term     settling 918.6 us, termination 120 ohm                  met
ff_high_rc      ctle_ac     dc -2.95 dB, 4.62 dB at 4 GHz, peaking 7.63 dB at       no row
                            4.59 GHz, 1.97 mA, 6.7 % compression
ff_high_rc      vga_ac      range 18.44 dB, steps 1.175 to 1.267 dB, bandwidth      vga_group_delay by 34.9 ps
                            7.88 GHz, group delay 42.85 ps
ff_high_rc      comparator  thresholds within 8.12 mV (k = +3, code 0),             adc_thresholds by 3.1 mV
                            6 decision errors at the 300 ohm source
ff_high_rc      levels      rlm_800 1.085                                           met
ss_cold_low_rc  rx_term     settling 605.2 us                                       met
ss_cold_low_rc  ctle_ac     dc -2.62 dB, 1.13 dB at 4 GHz, peaking 4.80 dB at       no row
                            7.62 GHz, 1.91 mA, 17.3 % compression
ss_cold_low_rc  vga_ac      range 16.80 dB, steps 1.017 to 1.240 dB, bandwidth      vga_group_delay by 17.4 ps
                            9.67 GHz, group delay 25.36 ps
ss_cold_low_rc  comparator  thresholds within 3.80 mV, 0 decision errors            met
ss_cold_low_rc  levels      rlm_800 0.918                                           rlm_800 by 0.032
==============  ==========  ======================================================  ==============================

Every block works at every crossing: each bench ran to its end, and the
slice gave the right code for every mid-code input. What failed is listed
below, with its cause.

- vga_group_delay at every crossing (section 3.3), as at the locked slow
  corner.
- rlm_800 at ff_hot_low, ss_low_rc and ss_cold_low_rc (section 3.2), with
  the locked slow corner still the worst.
- vga_step_max at ss_cold, by 0.006 dB (section 3.4).
- adc_thresholds at ff_high_rc, by 3.1 mV (section 3.7).
- In the first pass, the operating point of every deck with the ADC in reset
  at ss_cold and ss_cold_low_rc (section 3.1).

All of them stand on the pending list.

3.1 Transient operating point at 0 C with slow devices
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first pass, at ss_cold and ss_cold_low_rc, Newton, gmin stepping and
source stepping all failed in the levels, vga_ac and afe_offset decks, and
ngspice fell back on its transient operating point, which runs 10 us by
default and prints no error. Nodes behind longer time constants were left
where that short run ended. In the levels deck at ss_cold the centre tap,
behind the 2 x 100 nF coupling, started at 0.306 V in place of 0.4275 V, the
CTLE ran about 120 mV low in common mode, and rlm_800 read 0.548.

The failure needs two slices or more with their clocks low. A single slice
converges, and two do not. Latch nodesets and more gmin or source steps did
not help, and a shunt of 10 Gohm on every node did, so the floating nodes
are the comparators' tails, held only by subthreshold leakage at 0 C. The
benches with the ADC in reset (vga_ac, levels, afe_offset) now put the
10 Gohm shunt (at most 74 pA a node) on every node, and ``rxlane.spice``
fails every run whose log shows the transient fallback. The figures at the
locked corners did not move (vga_ac at tt and ss).

The table above was made with latch nodesets beside the shunt. In the next
CI run the two together gave a singular-matrix warning in one afe_offset
draw at ff, which the bench rejects, so the nodesets were taken out. After
that, vga_ac at ss_cold and levels at ss_cold_low_rc were run again and
converged with the same figures (17.92 dB, steps to 1.306 dB, 6.27 GHz and
46.83 ps, and rlm_800 0.918), and afe_offset at ff ran clean.

3.2 Level spacing at 800 mVppd
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

rlm_800 misses at ff_hot_low (0.878), ss_low_rc (0.828) and ss_cold_low_rc
(0.918). The locked slow corner, at 0.799,
stays the worst. Every crossing with R at 0.8 has an 80 ohm termination, so
the outer pad levels are +-293 mV in place of +-373 mV and the CTLE is
driven less hard. It compresses less than at ss, and the VGA's share grows at
the hot crossings. Design runs of the levels deck at one code each, probing
the chain, give the ratios below (standalone ngspice, schematic, on the
design of the first pass, the ss_cold and ss_cold_low_rc runs with a 4 ms
transient operating point). The VGA column is the ADC input's ratio over
the CTLE output's.

==============  ====  =====  ===========  ==========  =====
corner          code  pads   CTLE output  ADC input   VGA
==============  ====  =====  ===========  ==========  =====
ss              2     0.990  0.856        0.814       0.951
ss_cold         2     0.990  0.901        1.016       1.128
ff_hot_low      3     0.987  0.924        0.878       0.950
ss_low_rc       3     0.987  0.902        0.827       0.917
ss_cold_low_rc  3     0.987  0.919        0.913       0.993
==============  ====  =====  ===========  ==========  =====

At ss_low_rc the VGA's input stage takes the ratio from 0.902 at the CTLE
output to 0.836 at node x, its output stages restore it to 0.860 at node y,
and the output ends at 0.827. The input pair's source node swings from 0.313
down to 0.173 V against 0.241 V at rest. The mechanism inside the input stage
was not established. At ss_cold the VGA expands instead, as the note on CTLE
and VGA level spacing describes for its tails at codes 0 to 3. Note that the
CTLE alone, driven with 420 mV at its pads (ctle_ac), compresses most at
ss_cold_low_rc (17.3 % against 11.9 % at ss), where its tail node is lowest
at rest.

Note also that the levels bench holds codes 0 to 3, chosen to cover the code
that 800 mVppd settles on at the locked corners. Code 0 gives 1.5 dB less
gain at ss_low_rc than at ss and 0.9 dB less at ff_hot_low than at ff, so
the code that the loop would settle on at these crossings was not checked.

3.3 VGA group delay
^^^^^^^^^^^^^^^^^^^

vga_group_delay misses at every crossing, as it does at the locked slow
corner, where it stands on the pending list. The cause is the degeneration
zero of codes 0 to 3 (the note on the VGA degeneration zero). The source
node's capacitance is mostly junctions, which do not scale, so the zero
follows the degeneration resistance: Rs0 and the branches scale with R, and
the tails' output resistance changes with temperature.

The table gives the lowest zero and the largest group-delay variation, both
at code 0, the worst code everywhere (vga_ac, ss from ``signoff sim
signoff/lane.toml vga_ac --corner ss``).

==============  ========  ================  ===================
corner          R and C   zero, code 0      group delay, code 0
==============  ========  ================  ===================
ss              x 1.2     4.40 GHz          36.27 ps
ss_cold         x 1.2     3.49 GHz          46.83 ps
ff_high_rc      x 1.2     4.03 GHz          42.85 ps
ss_cold_low_rc  x 0.8     5.05 GHz          25.36 ps
ss_low_rc       x 0.8     6.54 GHz          19.27 ps
ff_hot_low      x 0.8     6.79 GHz          19.06 ps
==============  ========  ================  ===================

At the same R the zero is lower at 0 C than at 105 C, which points to a
larger tail output resistance at 0 C, since at code 0 the tails set most of
the degeneration.

3.4 VGA largest step at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first step (code 0 to 1) is 1.306 dB at ss_cold, against 1.3 dB. The
largest step grows as the junction cools at both processes: 1.161 dB at ss,
1.103 dB at ss_low_rc and 1.122 dB at ff_hot_low (all 105 C), against
1.221 dB at ff, 1.267 dB at ff_high_rc and 1.306 dB at ss_cold (all 0 C). With a larger tail output
resistance at 0 C (section 3.3), the first branches are a larger share of the
degeneration conductance, so each adds more gain. The tail output resistance
was not measured on its own.

3.5 Gain at low R
^^^^^^^^^^^^^^^^^

All VGA range rows are met, but the gain falls with R. Code 15 gives 7.94 dB
at ss_low_rc against 10.72 dB at ss, and 10.46 dB at ff_hot_low against
12.93 dB at ff, while the CTLE gives 0.41 dB and 1.08 dB at 4 GHz against
2.52 dB at ss and 1.90 dB at ff. The resistor-set currents rise by about
30 % at 0.8 R, but gm rises more slowly than the current, so gm times R
drops. The 7.4 dB that 200 mVppd needs at ss (the offset bench's target)
lies 0.6 dB below code 15 at ss_low_rc, and the termination at 80 ohm also
lowers the pad swing. Whether 200 mVppd still
reaches the outer thresholds at ss_low_rc was not run (the lane bench).

3.6 CTLE peaking
^^^^^^^^^^^^^^^^

The zero (Rs with Cs) and the output pole both scale with R times C, so the
peak lies at 3.6 to 4.6 GHz with R and C at 1.2 and at 7.0 to 8.7 GHz at
0.8. The gain at 4 GHz spans 0.41 dB (ss_low_rc) to 4.62 dB (ff_high_rc),
against 1.90 to 3.08 dB at the locked corners. The CTLE has no row. The
model's CTLE parameters are characterised only at the locked corners.

3.7 Comparator
^^^^^^^^^^^^^^

The threshold search behind the VGA (codes 0 and 15) keeps every threshold
within 5 mV of its tap at four crossings, and misses at ff_high_rc, where
k = +3 at code 0 sits 8.12 mV and k = -3 at code 15 5.19 mV outside. The
locked ff gives 4.15 mV. With R at 1.2 the VGA's output resistance is 50 %
higher than at ff, so the kickback widens the outer thresholds more, while
the output common mode that balances it is fixed at half a ladder step. At
ss_cold_low_rc the balance goes the other way, 3.8 mV inside. A single offset
of the common mode cannot hold both within 5 mV, since they lie 11 mV apart,
so the miss stays listed until the kickback itself is cut.

The held-level part of the bench, driven from 300 ohm at the ladder centre,
makes 6 decision errors at +-5 mV at ff_high_rc, as it does at the locked ff.
That source is harsher than the VGA and carries no row. The small-input delay
is longest at ss_cold, 206.3 ps against 193.8 ps at ss.

3.8 Termination and bias currents
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The centre tap settles within the 1 ms row everywhere. The slowest is
ff_high_rc at 918.6 us, because the divider's resistance scales with R and
the 0.735 V supply leaves a larger step to settle to within 5 mV. Process and
temperature do not enter.

The bias currents are resistor-referenced, and at ff_hot_low the lower supply
outweighs the low R: the CTLE draws 2.35 mA and the VGA 5.43 mA, against
2.73 mA and 6.35 mA at ff, which stays the highest-current corner.

4. Runs not made
----------------

The following were not run at the crossed corners:

- ``afe_offset``, for its time (section 2);
- ``lane`` (40 minutes), so PRBS and eye at the crossings are unknown;
- ``model`` in the first pass (section 5 runs its training cases);
- ``channel``, which has no corner;
- corners with R and C apart.

5. Rerun on the redesigned VGA
------------------------------

Sections 3 and 4 describe the first pass, on the first cut of the VGA. The
VGA has since been redesigned for its group delay (the note on the VGA's
group delay over codes, ADC states and loads), and ``make crossed`` now also
runs ``gain_room`` and the model's training cases (``MODEL_CASES=training``:
200 and 800 mVppd on three offset draws each, and 120 mVppd, which must end
in a flagged failure). This section records the partial pass of the
previous revision; section 6 gives the whole rerun of commit cb81303, whose
runs ``crossed/results.md`` now holds.

5.1 VGA
^^^^^^^

``vga_ac`` was run at every crossing on the redesigned VGA with ``signoff
sim crossed/crossed.toml vga_ac --corner C`` (schematic, both ADC states).
Every VGA row is met at every crossing: the group-delay variation is 3.85 to
7.86 ps, the bandwidth 6.06 GHz or more, the range 14.56 dB or more and the
steps 0.93 to 1.295 dB. The note on the VGA's group delay (section 5) gives
the table. These runs were made outside ``make crossed``, so they are not in
``crossed/results.md``.

5.2 Gain rooms
^^^^^^^^^^^^^^

``gain_room`` runs every crossing inside CI, beside the locked corner that
shares its device models, so its crossed figures are those of the sign-off
run (``gain_room`` ``command.log`` at tt, ss and ff). The input range fails
at the crossings with low R and hot devices for 200 mVppd, and at those with
high R and cold devices for 800 mVppd (rows gain_room_200 and
gain_room_800, on the pending list).

5.3 Training at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The model's training cases show the same failure end to end. At
``ss_low_rc`` all three 200 mVppd acquisitions end in a flagged failure at
code 15 (agc_in_range 3), because the model's need for 200 mVppd is
11.79 dB and code 15 gives 7.28 dB there, and the same happens at
``ff_hot_low``. The 120 mVppd input is flagged at both.

The other three crossings gave no training figures in this pass. At
``ss_cold`` the characteriser's operating point of the VGA with the ADC in
reset fell back to a transient operating point, which the characteriser now
avoids with 1000 iterations, and the run was not repeated. At
``ff_high_rc`` the characteriser stopped on its own check, because the VGA's
transient slope at code 11 was 0.906 of what its ac taps predict, against
0.96 to 1.03 at every locked corner; the cause was not found. At
``ss_cold_low_rc`` the run did not finish within its 30 minutes while other
runs loaded the machine, and it was not repeated.

5.4 Level spacing
^^^^^^^^^^^^^^^^^

``levels`` gives rlm_800 of 1.001 at ss_cold, 0.879 at ff_hot_low and 0.830
at ss_low_rc on the redesigned VGA, within 0.002 of the first pass. The runs
at ff_high_rc and ss_cold_low_rc were stopped before their end to free the
machine for the sign-off run, and were not repeated.

5.5 Runs not made in this pass
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``comparator``, ``ctle_ac`` and ``rx_term`` were not rerun at the crossings
on the redesigned VGA, for time. The termination and the CTLE did not
change. The comparator's thresholds behind the new VGA output stage (150 ohm
loads) are checked at the locked corners only, by the ``comparator`` bench
in CI.

6. Whole rerun on commit cb81303
--------------------------------

``make crossed CROSSED_ARGS="--jobs 3"`` ran every bench of ``crossed/run.py``
(rx_term, ctle_ac, vga_ac, comparator, levels, gain_room and the model's
training cases) at all five crossings on commit cb81303, 35 runs, all on the
schematic. The model's runs stopped in the characteriser at ``ss_cold``
(operating points of the VGA's ac deck) and ``ff_high_rc`` (the VGA's
large-signal ramp), and both were mended in the characteriser (the note on
the VGA's large-signal ramp); the model bench was then run again at all
five crossings with ``crossed/run.py --benches model``, and
``crossed/run.py --table-only`` wrote ``crossed/results.md`` from the run
folders, which hold the first run of every other bench and the second of
the model. Every run ran to its end from a converged operating point.

6.1 Rows missed at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

==============  ==========  ======================  ===================  ==========================
crossing        bench       row                     figure               limit
==============  ==========  ======================  ===================  ==========================
ss_cold         gain_room   gain_room_120_crossed   -1.19 dB             at least 0.5 dB (stretch)
ss_cold         model       agc_fail                0 flags              at least 1
ff_hot_low      ctle_ac     ctle_peaking_4ghz       4.24 dB              4.5 to 7.5 dB
ff_hot_low      levels      rlm_800                 0.879                at least 0.95
ff_hot_low      gain_room   gain_room_200           -1.41 dB             at least 1 dB
ff_hot_low      model       agc_in_range            3 runs               0
ss_low_rc       ctle_ac     ctle_peaking_4ghz       3.41 dB              4.5 to 7.5 dB
ss_low_rc       levels      rlm_800                 0.830                at least 0.95
ss_low_rc       gain_room   gain_room_200           -4.74 dB             at least 1 dB
ss_low_rc       model       agc_in_range            3 runs               0
ff_high_rc      comparator  adc_thresholds          9.17 mV              at most 5 mV
ff_high_rc      gain_room   gain_room_800           -0.12 dB             at least 1 dB
ff_high_rc      gain_room   gain_room_120_crossed   -2.75 dB             at least 0.5 dB (stretch)
ff_high_rc      model       agc_fail                0 flags              at least 1
ss_cold_low_rc  ctle_ac     ctle_peaking_4ghz       3.65 dB              4.5 to 7.5 dB
ss_cold_low_rc  comparator  adc_thresholds          5.42 mV              at most 5 mV
ss_cold_low_rc  levels      rlm_800                 0.916                at least 0.95
ss_cold_low_rc  gain_room   gain_room_200           -0.69 dB             at least 1 dB
ss_cold_low_rc  model       agc_in_range            3 runs               0
==============  ==========  ======================  ===================  ==========================

Every VGA row is met at every crossing: range 14.56 dB (``ss_low_rc``) to
18.83 dB (``ff_high_rc``), steps 0.926 to 1.295 dB, and the bandwidth and
group delay that the locked slow corner judges read 6.06 to 9.97 GHz and
3.85 to 7.86 ps. The termination settles within 918.6 us and the CTLE's dc
gain lies within -3.30 to -2.62 dB everywhere.

6.2 Training at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The model's training cases (200 and 800 mVppd on three offset draws each,
and 120 mVppd, which must end in a flagged failure) give one failure, two
ways round, and both follow the gain rooms (figures of the model
characterised at each crossing, schematic):

- Where R is low (``ss_low_rc``, ``ff_hot_low``, ``ss_cold_low_rc``) code 15
  falls short of the 200 mVppd need, by 4.55 dB, 1.44 dB and 0.41 dB on the
  model (needs 11.83 dB, 11.66 dB and 10.74 dB), and every 200 mVppd
  acquisition ends in a flagged failure at code 15. This is A1 of the
  design review, closed neither through the rooms nor end to end
  (gain_room_200 on the pending list). At ``ss_cold_low_rc`` the
  chain falls short even at 0 C.
- Where R is high and the devices cold (``ss_cold``, ``ff_high_rc``) code 15
  brings even 120 mVppd to the outer threshold, 1.40 dB and 2.81 dB past its
  need on the model, so 120 mVppd trains and no failure is flagged. The
  specification asks for the flag only below its input range, and
  gain_room_120 is judged at the locked corners' own R and C, where it is
  met; at the crossings it is printed as a stretch row.

Binary acquisition took 4 steps and linear tracking 0 steps in every run
that acquired, at every crossing.

6.3 Other misses
^^^^^^^^^^^^^^^^

- ctle_peaking_4ghz misses at the three crossings with R and C at 0.8. The
  CTLE's zero and its output pole scale with R times C, so at 0.64 times the
  locked ss product the peak moves up to 7 to 8 GHz and the gain at 4 GHz
  over dc falls to 3.41 to 4.24 dB. The locked fast corner has the same R
  and C and reads 4.808 dB (closing CI run of commit f4d7a0a),
  its cold devices at 0.735 V keeping more gain at 4 GHz than the hot or
  slow devices of the crossings (section 3.6).
- adc_thresholds misses at ``ff_high_rc`` (9.17 mV, k = -3 at code 0) and
  ``ss_cold_low_rc`` (5.42 mV, k = -3 at code 0, with k = +3 at -5.11 mV),
  for the cause of section 3.7: the comparators' kickback through the VGA's
  output resistance widens the outer thresholds at high R and narrows them
  at low R, against a fixed common-mode offset. The redesigned output stage
  moved ``ff_high_rc`` from 8.12 to 9.17 mV.
- rlm_800 misses as in the first pass (section 3.2), within 0.002 of it.
