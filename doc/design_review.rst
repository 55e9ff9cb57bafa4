.. ==========================================================================
.. design_review.rst : review findings on the lane plan and their cover
.. ==========================================================================

=====================================
Receive lane design review findings
=====================================

1. Findings on the plan
=======================

The plan was broken by working concrete cases through it by hand, before any
design work. Each row below gives the failing case, its severity, the fix and
the run that covers it. A run marked "not yet run" belongs to a part that is
on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The full-scale count jumps from almost none to almost all outer
       symbols in one code step when the outer level's spread is below one
       step. At 800 mVppd, typical corner, the linear search moves between
       codes 2 and 3 for ever, and a hold row of one code cannot see it.
     - blocks AGC rows
     - A linear decision that would undo the previous step is not taken and
       the loop holds the upper code. Hold leaves upward after M windows
       below TH_LOW and probes one code lower every P windows. Thresholds
       near 3 % and 97 % of the outer symbols.
     - ``model`` bench: seven inputs from 200 to 800 mVppd and a sweep in
       0.1 dB steps across one code step, three offset draws each, at every
       corner (rows agc_linear, agc_hold and agc_hold_changes, the last
       judging the live hold's code changes other than probes); ``logic``
       bench case ``bracket``
   * - R2
     - Slice 3 captured on a rising edge lands in the next beat, so PRBS lock
       is never reached. Slice 0 captured on the edge that starts its next
       decision has no hold margin at the fast corner.
     - blocks PRBS rows
     - Slices 0 and 3 are captured on the falling edge of clk_2g, slices 1
       and 2 on the rising edge, and one more register puts each beat in
       sampling order.
     - lane bench reads each latch at its capture instant and prints the
       latches' valid window and the capture margins; ``logic`` bench case
       ``ramp`` (a period-6 pattern, which a beat off by one slice would
       break); ``flow`` bench, whose constraints give each slice's inputs
       the lane's valid window against its capture edge
   * - R3
     - The model adds 2 mV rms at the pads while ngspice is silent, so the
       model's eye reads 10 to 17 % low over 160 symbols even when the model
       is exact.
     - blocks model_eye
     - model_eye compares eyes with the model's noise and jitter off, on the
       same symbols, node and sampling instants.
     - lane bench prints the transistor and model eyes at the best phase
       and at the sampling instants (row model_eye); eye measurement unit
       tests in ``tests/test_measure.py``
   * - R4
     - A channel written with rscale and cscale has 8.6 to 9.1 dB of loss at
       the slow corner and 5.1 to 5.5 dB at the fast corner.
     - blocks channel_loss
     - The source, coupling capacitors and channel are fixed values. Only
       the IP's own resistors and capacitors spread.
     - channel deck at every corner
   * - R5
     - Counting the latch and the reference pair's bias at k = +-3, the
       comparator offset is 11 to 12.5 mV, and the worst of ten draws misses
       2.5 bits in 15 to 33 % of seed sets.
     - blocks adc_enob
     - 8 mV sigma in all, input devices of about 64 fins, at most 3 mV from
       the latch, VGA designed for about 110 fF a side.
     - adc_enob bench at every corner, ten fixed-seed draws, untrimmed
       (closing CI run: worst draw 2.73, 2.63 and 2.74 bits at tt, ss and
       ff, rms threshold error 8.0 mV)
   * - R6
     - The gain plan ignored the termination's spread and the ladder
       following VDD, so at ss a 120 mVppd input locks and is never flagged.
     - blocks agc_fail, agc_in_range
     - A need table at each corner. Code 15 between 10.1 and 11.8 dB at
       every corner, code 0 below -4.7 dB at ss, CTLE linear to +-420 mV.
     - vga_ac prints the gains of codes 0 and 15 at each corner; the model's
       need table not yet run
   * - R7
     - With the degeneration zero at 5.4 GHz at ss the group-delay variation
       is 9.2 ps.
     - blocks vga_group_delay
     - The zero stays at or above 5.7 GHz at ss at code 0.
     - vga_ac prints the zero of every code
   * - R8
     - The CI estimate left out the characterisation inside each lane, the
       doubled-wire lanes and thirty ADC draws, about 250 CPU minutes.
     - costs the CI limit
     - Doubled-wire lanes at the slow corner only, 128 compared symbols,
       ADC draws as parallel workers, faults on short benches.
     - CI time recorded in the README
   * - R9
     - A model step of UI/16 cannot be written in femtoseconds, so data and
       clocks slide by about 100 UI over 100,000 words.
     - blocks agc_hold
     - Step on UI/20 = 6.25 ps, every edge counted off one step, and an
       assertion on the data-to-clock phase.
     - the model's assertions, in the ``model`` bench's 100,000-word hold
       run (row agc_hold_words)
   * - R10
     - With a ground-referenced source the 50 ohm legs hold the pads near
       the source's common mode and the CTLE pair is off.
     - blocks PRBS rows
     - The source is AC-coupled by 100 nF in each leg, so the on-chip
       divider sets the common mode.
     - lane bench (coupled source), rx_term bench (centre-tap voltage)

2. Findings of the second reading
=================================

A second reading of the plan and the specification raised five more cases.
Each was checked by the shortest run that shows it where the part exists.
Rules for parts not built yet stand in the pending list under their own key.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - CTLE and VGA offset was neither budgeted nor simulated. With 20 fixed
       seeds at code 12 the first-cut front end put 57 mV sigma at the ADC
       input at tt (VGA 56 mV, CTLE 7 mV), against 35 mV each side of a
       decision at ss (schematic, ``afe_offset`` bench with 110 fF loads).
     - closes the eye in most lanes
     - A dc offset-cancelling loop inside the VGA (100 us filter, a
       preamplifier and an injection pair into node x) divides the offset of
       both blocks by 10 to 20. The front-end offset is now 2.3 mV sigma at
       tt and 3.45 mV at ss with the real ADC load (schematic, sign-off run).
     - ``afe_offset`` bench, 20 fixed seeds at every corner, held to
       6 mV sigma by the project's row ``afe_offset`` in
       ``signoff/lane.toml``
   * - S2
     - At ss a 120 mVppd input at code 15 still counts enough outer symbols
       above TH_LOW through level spread and offset, so the loop holds code 15
       and no failure is flagged.
     - agc_fail passes on one favourable draw
     - The code-15 failure test gets its own threshold near half of the
       outer symbols. The gain window is recomputed with spread, noise and
       offset. Note that code 15 gives 9.3 dB at ss (schematic,
       ``vga_ac``), 2.5 dB below the 120 mVppd need there.
     - ``model`` bench: 120 mVppd over three offset draws at every corner
       (row agc_fail), and the through-chain needs with the room of codes 0
       and 15; ``logic`` bench case ``fail_120``
   * - S3
     - The periodic hold probe drops the gain one code for a whole window
       under live data, and with a slow downward drift the lowest outer
       symbols come within 4 mV of a decision threshold.
     - symbol errors every P windows
     - The downward probe runs only in training or on a register request.
       The threshold for leaving the held code upward is raised, and the
       model's hold run with drift must show zero symbol errors.
     - ``logic`` bench case ``probe``; ``model`` bench hold run, which still
       makes bit errors under the seed-1 offset draws (on the pending list
       as ``hold_symbol_errors``)
   * - S4
     - rx_logic has no word clock output, so a user dividing clk_2g can sit in
       any of four phases and capture mixed words.
     - words and registers unusable
     - rx_logic gets a 500 MHz word clock output. word, word_valid and the
       register ports are constrained against it at that pin, and the logic
       bench uses only it.
     - ``logic`` bench (every case reads words and registers on
       ``clk_word_o``); ``reset`` test
   * - S5
     - The on-chip divider charges the two 100 nF coupling capacitors far
       more slowly than training runs, so training from reset sees no signal
       and flags a false failure.
     - false AGC failure at power-up
     - Measured on the termination (schematic, ``rx_term`` bench) with the
       real channel and a 1 us supply ramp from discharged capacitors: the centre tap settles within 5 mV in
       760 us at tt and 898 us at ss. Training must wait a register-set time
       of at least 1 ms after reset and retry after a failure.
     - ``rx_term`` bench at every corner, held to 1 ms by the project's row
       ``vcm_settle``; T_START resets to 1954 units of 256 words (1.0004 ms)
       and a failure retries after it (``logic`` bench case ``fail_120``);
       ``make model-powerup`` recorded in ``doc/notes/model_powerup.rst``

3. Changes to the plan
======================

The VGA gained a dc offset-cancelling loop (S1). No separate review was held
on it. Its known consequences are listed here. From ac sweeps of the schematic, the
loop's high-pass corner is
16 kHz at ss (code 13) to 112 kHz at ff (code 0), far below the 63 MHz line
spacing of PAM4 PRBS7 at 8 GBd, so it takes no part in the pattern. Its 100 us
filter settles within the 1 ms training delay of S5. The VGA has almost no
gain at dc, so the model's characteriser must take the VGA's large-signal
curve from a transient or ac-driven run, never from a dc sweep.

4. Review of the first lane
===========================

The first lane on transistors was read against its netlists, benches and
waveforms, and each failing case below was shown by a short run of one block.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - A slice decides 38 ps (ff), 50 ps (tt) and 66 ps (ss) after the 50 %
       point of its phase, but the lane reported the eye at its best phase
       on a stated phase of 35 ps. At ss the eye where the slices sample
       was about 56 mV against 94 mV reported.
     - costs margin, misreports the eye
     - The characteriser measures the clock-to-sample delay at each corner,
       the model places the sampling instants at the centre of its eye, and
       the lane uses that phase. The lane prints the eye at the best phase,
       at the sampling instants and the timing margin to each edge.
     - lane bench at every corner (rows eye_sampling, margin_early,
       margin_late); ``tests/test_measure.py`` holds a waveform whose best
       phase and sampling instant differ
   * - L2
     - At ss the VGA's group-delay variation was 9.0 to 10.8 ps at codes 8
       to 15, because the offset loop's injection gates coupled node x back
       through their gate-drain capacitance.
     - blocks vga_group_delay
     - A 500 kohm and 500 fF low-pass on each injection gate (0.44 MHz at
       ss). Codes 4 to 15 then gave 1.2 to 6.4 ps at ss (``vga_ac`` at ss,
       schematic). Code 0 still misses from its degeneration zero, now
       36.3 ps since the top codes were raised, and the row stays pending.
     - ``vga_ac`` at every corner; ``doc/notes/vga_injection_doublet.rst``
   * - L3
     - The prbs row read met on codes that the bench chose (code 15 at ss).
     - a row signed off without its condition
     - The lane takes its code from rx_logic trained on the model and
       prints where the code came from.
     - lane bench (``vga_code``, ``code_from_model``)
   * - L4
     - At 800 mVppd, ss, the outer level spacing at the ADC input is well
       below the inner one.
     - costs margin
     - The tails were tried in every form that holds the bias, and the
       CTLE's own load drop (0.18 V at ss) was found to set the limit. The
       project row rlm_800 (0.95) stays pending with 0.799 at ss
       (``levels``, closing CI run).
     - ``levels`` bench at every corner (row rlm_800);
       ``doc/notes/tail_headroom.rst``
   * - L5
     - At ss a few latch transitions came 232 ps after their phase, leaving
       about 57 ps of setup at capture.
     - costs margin
     - The lane measures the latches' valid window over the compared
       symbols and prints the setup and hold margins of the capture flops
       (40 ps insertion).
     - lane bench (``latch_valid_from_ps``, ``capture_setup_ps``,
       ``capture_hold_ps``); ``flow`` bench (rows flow_setup_slow to
       flow_hold_fast) with that window as the slice input delays
   * - L6
     - The channel_loss row erred because its deck feeds no cell from vdd.
     - blocks channel_loss
     - The locked row carries the reason.
     - channel deck at every corner
   * - L7
     - Comparator thresholds move with kickback and with the ladder
       following vdd while the VGA output common mode does not.
     - threatens adc_enob at ff
     - The VGA holds its output common mode to a ladder tap half a step
       above the centre, so both follow one divider and the input groups'
       unequal currents balance the kickback's widening of the outer
       thresholds. The kickback itself is not smaller.
     - comparator bench at every corner (project row adc_thresholds, VGA at
       codes 0 and 15 as source); ``doc/notes/adc_thresholds.rst``

5. Review of the updated plan
=============================

The logic, model and verification sections of the plan were read again with
the measured block figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A 1 ms start delay and offset-loop settling after every step make a
       training about 1.9e8 model steps, too slow for CI.
     - blocks the CI time
     - The model benches write a start delay of 2 us, the AGC cases run as
       parallel workers, and the 1 ms case is a make target. The settling
       time after a step is 2 units (1 us), shorter than the offset loop's
       settling (time constant 1.5 to 10 us by the characteriser). A manual
       step from code 8 to 14 on the typical-corner model moved the count by
       3 % of the outer symbols over the next four windows (a development
       run, not kept as a case), and the AGC rows hold with it.
     - ``model`` bench; ``make model-powerup``; CI time in the README
   * - P2
     - Linear holds the upper code, then hold steps down and up again for
       ever at a fixed input.
     - breaks "cannot hunt"
     - No step in hold undoes the last step, and a code reached from below
       is left downward only after a probe, which runs only in training or
       on request.
     - ``model`` bench (row agc_hold_changes, every case run into the live
       hold); ``logic`` bench cases ``bracket`` and ``probe``
   * - P3
     - Code 0 at ss had 0.9 dB of room against a paper need at 800 mVppd.
     - costs margin
     - The model bench prints the needs measured through the chain and the
       room of codes 0 and 15 at every corner.
     - ``model`` bench (``room_*`` figures)
   * - P4
     - A 4-bit address cannot hold the registers, and 1 ms does not fit 16
       bits of words.
     - cosmetic
     - 6-bit address, time fields in units of 256 words.
     - ``logic`` bench case ``registers``

6. Review of the complete lane
==============================

The lane that met every built row was read again with the waveforms and logs
of a clean sign-off run, and the failing cases below were shown by short runs
of single blocks at ss. The rows here are those of the front end over the
resistor spread and of the VGA's group delay.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - With ss devices at 105 C and 0.665 V and R and C at 0.8, code 15
       gives 7.94 dB against 10.70 dB at ss, and a 200 mVppd input is
       flagged as a failure although it lies inside the range.
     - blocks the input range at a crossing
     - A constant-gm reference was tried in five attempts and held no locked
       VGA row (``doc/notes/constant_gm_bias.rst``). The VGA's devices run
       in moderate inversion, where gm grows as about the 0.35 power of the
       current, so gm times R goes as R^0.65 (finding A8), and the fix needs
       gains set by ratios and the front-end revision. Not fixed.
     - ``gain_room`` bench at every corner with its crossings (rows
       gain_room_200, gain_room_800 and gain_room_120, the first two
       pending); ``make crossed`` runs the model's 200, 800 and 120 mVppd
       training cases at every crossing, where 200 mVppd still fails to
       train at the three crossings with low R (the crossed-corner note,
       section 6)
   * - A2
     - vga_ac printed the pole of the source-node ratio as the zero of
       code 0 (4.40 GHz at ss). The gain ratio against code 15 puts it at
       2.69 GHz.
     - misdirected the group-delay fix
     - Each code's zero is fitted from its gain over code 15's, taken from
       the input pair's gates. The note on the degeneration zero is
       corrected.
     - ``vga_ac`` at every corner (``zero_codeNN_ghz``); unit tests in
       ``tests/test_vga_measure.py`` on a degenerated transconductance of
       known zero and output conductance
   * - A3
     - vga_ac held the comparators in reset, and in evaluation the group
       delay of code 0 rose from 36.3 to 40.4 ps at ss.
     - a 4 ps swing against an 8 ps row
     - vga_ac runs both ADC states, and the worse counts for every row it
       serves. The VGA was redesigned for both states and for two ADCs
       (``doc/notes/vga_group_delay.rst``).
     - ``vga_ac``, ``vga_ac_load2`` and ``vga_ac_wire2`` (rows
       vga_group_delay, vga_bandwidth, vga_group_delay_load2,
       vga_bandwidth_load2 and vga2_group_delay)
   * - A6
     - ctle_ac served no row, so signoff never ran it, and the CTLE's
       peaking ranged from 4.3 to 7.6 dB at the crossings.
     - the equalisation is unguarded
     - Project rows on the CTLE's dc gain (-4 to -2 dB) and on its gain at
       4 GHz over dc (4.5 to 7.5 dB) at every corner.
     - ``ctle_ac`` (rows ctle_dc_gain and ctle_peaking_4ghz); ``make
       crossed``
   * - A4
     - The lane had never carried 800 mVppd on transistors, while the VGA's
       lowest codes peak at 4 GHz and the model decoded 800 mVppd with
       errors at the phase that the lane's method picked.
     - an untested end of the input range
     - The lane runs at 800 mVppd, now as a second deck of the ``lane``
       bench, on the code that the model trains to and on the instant that ``measure.sampling_instant`` places
       on the model's eye (``doc/notes/lane_800.rst``). It decodes clean at
       ss, tt and ff, but the model's eye leads the transistors' at the low
       codes, so the slices sample near the early edge at ss and tt.
     - ``lane`` at ss in CI (rows prbs_800 and prbs_800_count, stretch
       rows on its eye and margins); ``make lane800`` at tt and ff
   * - A5
     - With the specification's noise and jitter and untrimmed comparators
       the estimated BER was 1e-3.3 at tt and ss and 1e-2.7 at ff, and the
       model's hold made bit errors under one offset draw.
     - the lane carried no data with margin
     - The decision and full-scale comparators were enlarged
       (``doc/notes/adc_comparator.rst``), the AGC ends on the code whose
       count lies nearer the centre of the window, and the sampling instant
       sits where the worst eye is tallest with 25 ps of margin either side.
       The model's hold runs three offset draws, and the estimate is made
       per draw.
     - rows comparator_offset (adc_enob) and agc_centring (model); stretch
       rows ber_estimate and hold_bit_errors (model); the datasheet's link
       budget per draw
   * - B1
     - The logic bench's bracket case ran at counts between TH_LOW_HOLD and
       TH_HIGH, so it never tested that hold does not undo its last step.
     - a check that could not fail
     - The case writes TH_LOW_HOLD and TH_HIGH so that the counts at the two
       codes straddle them, prints both counts and fails when they do not
       straddle.
     - logic bench, fault ``hold_reverse_live``
   * - B2
     - The PRBS7 checker locked on an all-zero stream, so a dead lane read as
       locked with 0 errors.
     - a dead lane read as locked
     - The checker never seeds from an all-zero stream and counts an
       all-zero word as bad once locked (``doc/notes/prbs_all_zero.rst``).
     - logic bench case prbs_zero, fault ``prbs_zero_lock``
   * - B3
     - The reset test began 8 word clocks after release, so outputs that were
       unknown through reset passed.
     - a check that could not catch a reset slip
     - Every output is sampled after every clk_2g edge from the first reset
       edge.
     - reset bench, fault ``word_reset_removed``
   * - B4
     - The check that agc_done stays low on the way to a failure sampled
       after agc_fail had forced it low.
     - a check that could not fail
     - agc_done is latched from release to the failure, in the logic bench
       and in the model's testbench (``agc_done_seen``).
     - logic bench case fail_120 and the model bench's failure cases, fault
       ``linear_done_below_fail``
   * - B5
     - Relock after loss of PRBS lock was never checked.
     - a check that could not fail
     - The ramp case requires lock low through the garbled part, relock
       within 24 words and 0 errors after a clear.
     - logic bench case ramp, fault ``prbs_never_drops``

The smaller findings of the same reading were closed as follows. A probe cut
short by a change of state returns to the code it left and is counted
(case probe_cut). A threshold write that breaks TH_LOW < TH_LOW_HOLD <
TH_HIGH is refused and sets a sticky status bit (``doc/notes/threshold_order.rst``).
``doc/logic.rst`` gives the capture window of the constraints. The flow bench
prints its slacks to six decimals in ns and to three in ps, rounded down, so
a small violation never reads as met. The model's clock check compares clk_2g
with a reference built apart from the step counter, and the check that could
not fail was removed. Each has a planted slip in ``tests/faults/``.

7. Review of the margin plan
============================

The plan's gain windows and group-delay measures were worked through by hand
before the margin work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A rule holding each gain within +-0.75 dB leaves the needs free to
       move with the termination and the ladder, so 120 mVppd could train
       at ss.
     - blocks agc_fail
     - The rooms are judged through the whole chain at each condition. The
       ladder's span keeps following vdd, because no reference on the lane
       holds a voltage better than the supply's 5 %.
     - ``gain_room`` rows at every corner
   * - M2
     - With gm times R fixed, every load drop grows at least 1.27 times from
       25 to 105 C, and the CTLE output and the VGA's input tail lose
       headroom.
     - costs headroom
     - Budgeted only in the constant-gm attempts, with bleeders and
       common-mode loops on the CTLE output and node x. The bias stays
       resistor-referenced, so the drops of the built lane do not grow.
     - ``gain_room`` prints the common modes and tail nodes at every
       condition; ``doc/notes/constant_gm_bias.rst``
   * - M3
     - A resistor-set code 0 does not move its zero, and a fixed gate RC
       that fits ss misses at tt and ff.
     - blocks vga_group_delay if relied on
     - The off switches were found to hang most of code 0's source-node
       capacitance, so they were cut to an on-resistance of up to a third
       of their branch, and gate poles switched by the complement of the
       thermometer sit above the zeros of codes 0 to 5.
     - ``vga_ac`` at every corner and ``make crossed``
   * - M4
     - The margin targets were out of reach as first set. Steps of 1.03 to
       1.23 dB leave up to 6.8 % at mid-step, 4.5 mV of comparator offset
       needs three to four times the ADC load, and the half-eye target
       exceeded the best-phase ceiling.
     - rows that could never be met
     - Centring at 8 %, comparator offset at 5.5 mV within the doubled load,
       and an estimate target of 1e-5 as a stretch row.
     - rows agc_centring and comparator_offset; stretch row ber_estimate
   * - M5
     - The added runs put CI past its aim of 14,000 CPU s.
     - costs the CI aim
     - Every bench prints its own CPU seconds, and the README's table of
       them comes from the closing run with both ceilings judged.
     - the README's CPU table (``doc/results.py``)

8. Review of the margin lane
============================

The lane of the margin work was read with the logs of its closing run. The
failing cases were shown by short single-device runs at ss, by the model on
the committed parameters and by redrawing offsets on the model's eye. The
rows give each case with its fix in this revision or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A7
     - The four-device comparator has a floor of 6.1 mV at k = 0 before its
       latch, and its two tail groups at k = +-3 run at unequal gm, so 96-fin
       devices gave 10.37 mV against the 5.5 mV row.
     - the offset row cannot be met in this structure
     - The coupled two-device comparator (section 10).
     - row comparator_offset at every corner
   * - A8
     - The pending list and the datasheet put the chain's gain spread down to
       velocity saturation, while the VGA's devices run in moderate
       inversion, where gm times R goes as R^0.65.
     - a wrong cause on record
     - The cause is stated as measured in the pending list, the constant-gm
       note (section 4) and row A1.
     - the pending reasons of gain_room_200 and constant_gm_bias
   * - A9
     - vga_ac biased the CTLE from an ideal 0.45 V source with no pad
       capacitance, friendlier at ss than the lane's termination divider.
     - locked rows on a bench that biased the IP
     - The three VGA benches drive the CTLE through rx_term from a floating
       source with the pads' 150 fF. Every locked VGA row still holds
       (``doc/notes/vga_ac_termination.rst``).
     - ``vga_ac``, ``vga_ac_wire2`` and ``vga_ac_load2`` at their corners
   * - A10
     - The neutralising capacitors are ideal and follow the capacitor
       spread, and the ADC's long input and clock nets carry only 0.15 fF.
     - threshold error at the crossings, optimistic VGA load
     - Dummy-device neutralisers and route-length wire loads, built with
       the coupled comparators (section 10).
     - ``comparator`` at every corner and at the crossings
   * - A11
     - At ss, 800 mVppd takes the CTLE's low-side source below what its tails
       need.
     - rlm_800 is a limit of the fixed CTLE
     - An input range state in the front-end revision. Not built.
     - row rlm_800 (pending), now measured by ``gain_room``
   * - B6
     - The BER estimate drew every comparator from one pooled sigma of two
       seeds and averaged three draws shared by every corner.
     - a stretch row read as met on a weak method
     - Each decision comparator's own sigma over the ten seeds of the ENOB
       bench, placed by the characteriser at the corner, averaged in closed
       form, with 2000 draws and the ends of the sigma's 90 % interval
       printed beside it. The datasheet's budget calls the same function
       (``doc/notes/ber_estimate.rst``).
     - stretch row ber_estimate at every corner; ``tests/test_ber.py``
   * - B7
     - The acquisition cases stopped inside the training hold, so no case
       reached the live state or checked PRBS lock, and a hunt between two
       codes passed agc_hold.
     - a hunting hold unseen outside the logic bench
     - Every case runs five windows into the live hold and must end locked.
       Row agc_hold_changes counts the live code changes other than probes
       (``doc/notes/model_live_hold.rst``).
     - row agc_hold_changes at every corner; ``tests/test_rnm.py``
   * - B8
     - The checker clears its counts when it relocks, so a hold that lost
       and regained lock would under-count its errors.
     - an error count that can be low
     - The testbench counts rising edges of prbs_lock and compares the
       checker's word count with its own, and a disagreement fails the run.
     - the model's hold runs; a test where lock is lost and regained
   * - B9
     - The centring case ran where both centring rules choose the same code,
       and the model's 1.1 dB sweep was shorter than the step between codes
       8 and 9 at tt.
     - a check that cannot tell the rules apart
     - The logic bench's centring case also trains where the lower code's
       distance lies between a third and once the upper code's and must hold
       the upper code. The model's sweep spans the corner's largest step.
     - logic bench case centring with fault ``centring_nearer_centre``;
       model bench (``agc_sweep_db``)
   * - C1
     - The closing run took 6,953 s of ``make test`` and 41,839 CPU s
       against CI's 7,200 s.
     - landings at risk
     - Operating points start from the bias design, the 800 mVppd lane runs
       inside the lane bench, gain_room measures the level spacing too,
       transients and sweeps are cut to their measurements with proof runs,
       runs that feed no row are make targets, the flow runs on two threads
       without its GDS merge, and the faults aim at shorter runs.
     - the README's CPU table from the closing run, by the groups of the
       plan's budget
   * - C2
     - The input swing named no load, and the trained and flagged ranges
       no condition.
     - a source written from the datasheet may not train
     - Swing defined into matched 100 ohm; ranges qualified.
     - datasheet sections 2, 3 and 8; pending crossed_corners

9. The second lane
==================

The plan's second lane shares the reference ladder and the package's
supplies between two lanes. Its review row M5 asked for a short two-ADC
bench in CI and the whole two-lane lane as a recorded run until the CPU
budget has room. The rows below give that row as built and the faults that
the two benches found in the shared ladder and its decoupling.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M5
     - A two-lane run with the aggressor active and quiet adds about
       1,700 CPU s, which would put CI past its aim.
     - costs the CI aim
     - The short ``ladder_share`` bench (two ADCs on one ladder and the
       package's supplies) runs in CI at every corner. ``lane2`` (two whole
       lanes) runs in CI at ss, paid for inside the 20,500 CPU s of the
       budget, and is recorded at tt and ff by ``make lane2``.
     - rows ladder_threshold_shift and ladder_tap_ripple at every corner;
       rows lane2_victim_errors, lane2_victim_symbols and lane2_eye_loss at
       ss; the README's CPU table
   * - L1
     - The ladder sat inside ``adc``, so two lanes could not share it.
     - the second lane could not be built
     - ``adc`` is four slices on tap ports. ``adc_single`` and ``rx_afe``
       keep one lane's circuit for the one-lane benches, and ``rx_lane``,
       ``rx_pair`` and ``adc_pair`` put two lanes on one ladder and shared
       supplies fed by ``benches/parts/package.sp``. vga_ac and afe_offset
       at tt gave every figure of the closing CI run of commit e96e1bc
       unchanged after the move (runs of the tree committed as 8499070,
       schematic).
     - every one-lane bench in CI
   * - L2
     - With the first-cut decoupling (1 pF a tap, 100 pF and 0.5 ohm on
       vdd_adc a lane) two ADCs dipped every tap by about 8 mV as their
       clocks started and vdd_adc rang by 6.3 mV at the package's
       resonance near 420 MHz. ``ladder_share`` at tt gave a tap ripple of
       4.986 mV and a threshold shift of 2.841 mV against 2 mV.
     - rows ladder_tap_ripple and ladder_threshold_shift missed
     - 5 pF a tap and 400 pF with 1 ohm a lane on vdd_adc
       (``doc/notes/ladder_share.rst`` section 5).
     - ``ladder_share`` at every corner
   * - L3
     - With the aggressor stopped, ``ladder_share`` finds the victim's
       thresholds 12 to 16 mV nearer zero than k LSB, where the comparator
       bench behind the real VGA finds at most 2.7 mV. The cause, something
       that the resistive source leaves out, was not isolated.
     - the bench's thresholds are not the lane's, though its shifts are
       differences of two searches on the same victim
     - Not fixed in this revision.
     - pending finding ladder_share_thresholds

10. The coupled comparators
===========================

The comparators became the coupled two-device StrongARM of the plan. Each
input device's gate is coupled from the ADC input through Cc and biased
through Rb at the opposite tap, so that the ladder feeds only the bias
resistors. The rows give the review's cases on this comparator with the run
that covers each. The worktree runs named below were made on the
comparator's branch before the merge (commit d208594, schematic) and the
closing CI run repeats every row of CI at its corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A7
     - The four-device comparator gave 10.37 mV against the 5.5 mV row.
     - the offset row could not be met
     - 128-fin pairs for k = -3, -2, 0, +2 and +3 and 64-fin pairs for
       k = +-1, Cc of 215 and 110 fF and Rb of 6.5 and 13 Mohm at first,
       860 and 440 fF on 1.625 and 3.25 Mohm since (M9). adc_enob gave
       4.77, 4.52 and 5.00 mV at tt, ss and ff on the first cell and 4.84 mV
       at ss on the cell as built (worktree runs). The ADC now
       loads each VGA output with about 141 fF in reset and 277 fF in
       evaluation at ss, so the VGA's output stage went to 90 ohm with
       2.1 mA more at tt (0.092 pJ/bit); vga_bandwidth and vga_group_delay
       gave 5.270 GHz and 7.516 ps at ss (``doc/notes/vga_output_stage.rst``).
     - row comparator_offset at every corner; the VGA rows
   * - A10
     - Ideal neutralisers followed the capacitor spread, and the long ADC
       nets carried 0.15 fF.
     - threshold error at the crossings
     - Dummy devices as large as the input devices, 10 fF on each ADC input
       net and 3 fF on each slice clock net. adc_thresholds gave 1.22 mV at
       ff_high_rc and 1.80 mV at ss_cold_low_rc (9.17 and 5.42 mV before).
     - ``comparator`` (worktree runs at those crossings; not in CI)
   * - M6
     - Gates biased at the wrong taps mirror every threshold, and the lane's
       count of ones would hide it.
     - every threshold wrong
     - The p gate rests at refn and the n gate at refp inside the cell, and
       the comparator bench fails when a threshold lies more than half an
       LSB from its own tap, with a unit test on a mirrored case.
     - ``comparator`` at every corner
   * - M7
     - At a = 0.88 the capacitor spread alone breaks adc_thresholds.
     - a met row broken by the spread
     - Cc was 36 times the gate and neutraliser at first, a = 0.9732 at tt,
       and the ladder's span is scaled by the tt value of a. The comparator
       bench gave a of 0.9732, 0.9789 and 0.9647 at tt, ss and ff (ff with R
       and C at 0.8). Cc is now 145 times, with a = 0.9932 at tt, so a moves
       less over the corners (0.99465 at ss, worktree run).
     - adc_thresholds at every corner
   * - M8
     - Benches that start at a held level store it on the coupled gates.
     - blocks CI on coupled gates
     - The comparator bench, adc_enob, the characteriser and ladder_share
       start at zero differential and reach each level by a step from zero
       (``doc/notes/coupled_comparator.rst``, ``doc/notes/ber_estimate.rst``,
       ``doc/notes/ladder_share.rst``).
     - those benches at every corner
   * - M9
     - A sigma from ten draws, the row's worst of five, and the wander of
       scrambled traffic through the coupling corner.
     - an estimate that cannot tell the target from the old lane
     - The design aims at a true sigma of about 3.9 mV. The BER estimate
       adds the wander sigma_s x sqrt(pi fc / 8 GHz), about 0.9 mV at the
       corner's 111 kHz at tt, and prints the rate at both ends of the
       sigma's 90 % interval. The drift bench shows the gates' net charge
       in traffic. On the first cell the decision and full-scale thresholds
       moved by 1.5 to 2.6 mV at tt and ff once the traffic run was solved
       at reltol 1e-4 (the default tolerance had shown up to 13.6 mV). Cc
       four times larger and Rb four times smaller at the same corner give
       0.404, 0.201 and 0.709 mV at tt, ss and ff, against 1 mV, and the
       model's thresholds carry the measured drift
       (``doc/notes/threshold_drift.rst``, sections 6 to 8).
     - ber_estimate; comparator_offset; threshold_drift

