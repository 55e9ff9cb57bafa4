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
     - not yet run (model bench sweep in 0.1 dB steps, logic bench case
       that fails on any code change at constant input)
   * - R2
     - Slice 3 captured on a rising edge lands in the next beat, so PRBS lock
       is never reached. Slice 0 captured on the edge that starts its next
       decision has no hold margin at the fast corner.
     - blocks PRBS rows
     - Slices 0 and 3 are captured on the falling edge of clk_2g, slices 1
       and 2 on the rising edge, and one more register puts each beat in
       sampling order.
     - lane bench reads each latch at its capture instant
       (``rxlane.measure.capture_instants``, tested in
       ``tests/test_measure.py``); logic bench ramp case and flow input
       delays not yet run
   * - R3
     - The model adds 2 mV rms at the pads while ngspice is silent, so the
       model's eye reads 10 to 17 % low over 160 symbols even when the model
       is exact.
     - blocks model_eye
     - model_eye compares eyes with the model's noise and jitter off, on the
       same symbols, node and sampling instants.
     - eye measurement unit tests (``tests/test_measure.py``); the model's
       side not yet run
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
     - comparator sized to the rule; adc_enob not yet run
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
     - not yet run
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
     - not yet run (rx_logic and the model are on the pending list)
   * - S3
     - The periodic hold probe drops the gain one code for a whole window
       under live data, and with a slow downward drift the lowest outer
       symbols come within 4 mV of a decision threshold.
     - symbol errors every P windows
     - The downward probe runs only in training or on a register request.
       The threshold for leaving the held code upward is raised, and the
       model's hold run with drift must show zero symbol errors.
     - not yet run
   * - S4
     - rx_logic has no word clock output, so a user dividing clk_2g can sit in
       any of four phases and capture mixed words.
     - words and registers unusable
     - rx_logic gets a 500 MHz word clock output. word, word_valid and the
       register ports are constrained against it at that pin, and the logic
       bench uses only it.
     - not yet run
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
       ``vcm_settle``; the training delay is not yet built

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
