.. ==========================================================================
.. datasheet.rst : datasheet of the PAM4 receive lane
.. ==========================================================================

==============================
PAM4 receive lane on ASAP7
==============================

1. Design
=========

The lane is receive IP for the host-facing electrical input of a PAM4
optical-module retimer. It takes 8 GBd PAM4 (16 Gb/s) from the pads, through
the module's package substrate and flex, to a word of 16 Gray-coded symbols
at 500 MHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at
0.7 V (+-5 %) and 0 to 105 C.

The pads are terminated by 50 ohm a leg to a centre tap that an on-chip
divider holds at 0.45 V. One source-degenerated CTLE stage with fixed peaking
drives the VGA. The VGA has a thermometer-switched source-degeneration
resistor (16 codes) and a nested active-feedback Cherry-Hooper load shaped
toward a Bessel response, with a dc offset loop and an output common-mode
loop that holds its output to the reference ladder. Its degeneration switches
are sized for an on-resistance of up to a third of their branch, and gate
poles switched by the complement of the thermometer sit above the
degeneration zeros of codes 0 to 5, so that the group delay stays flat at
every code with the comparators in reset or in evaluation and with one ADC
as load. A four-way
time-interleaved 3-bit flash ADC samples at 2 GS/s a slice on four bench
phases 125 ps apart. Each slice has seven StrongARM comparators with SR
latches, and one resistor ladder serves all four slices. No offset trim is
applied. The comparators are coupled two-device StrongARMs, described
with their offsets and drift in section 6.4.

The logic ``rx_logic`` captures the 28 latch outputs on both edges of the
2 GHz clock, puts them in sampling order, maps each code to a Gray-coded
symbol and regroups four beats into a word on a 500 MHz word clock that it
divides and drives out. Its AGC finds the VGA code in four binary steps and
then at most three linear steps, judged by the count of full-scale codes
against a window of two thresholds, and then holds it. A training sequencer
with time-outs, a PAM4 PRBS7 generator and checker and a register block sit
around it. The receive logic document (``doc/logic.rst``) gives its ports,
registers and sequences.

1.1 Block diagram
-----------------

The diagram below shows the data path from the bench source to the word. The
source, the coupling capacitors and the channel model the host and the module
and are fixed values. Everything from the pads on is the IP.

::

   bench (fixed values)                        IP (R and C scale with the corner)
   PAM4 PRBS7, 50 ohm legs, 25 ps
     -> 100 nF -> channel ladder -> rx_term -> ctle -> vga ----------> adc: 4 x adc_slice
        coupling   7.0 dB at 4 GHz   50+50 ohm  fixed   switched Rs,     (7 comparators + clk_buf)
                                     150 fF     peak    nested CH load   ^ ref_ladder (shared)
                                                        ^ vga_therm      ^ ck0..ck3, 2 GHz
                                                        |                |
                                              rx_logic <---- 4 x 7 latch outputs
                                              -> word[31:0], clk_word 500 MHz, registers

2. Pins
=======

The front end ``rx_afe`` (``spice/rx_afe.sp``) and the logic ``rx_logic``
(``rtl/rx_logic.sv``) are connected as in the diagram. The table below gives
the pins of the lane as one block. The logic's own port names and timing are
in the receive logic document, section 2.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - pin
     - direction
     - supply domain
     - range
   * - ``padp``, ``padn``
     - in
     - ``vdd_fe``
     - 200 to 800 mVppd differential, the far-end source's swing into a
       matched 100 ohm load ahead of the channel (its open-circuit swing is
       twice that), AC-coupled off chip, common mode set on chip to 0.45 V.
       The AGC trains over that range at the locked corners (model, row
       agc_in_range), and not at 200 mVppd with slow devices wherever R is
       at 0.8, with typical devices at 25 C when R and C are at 0.8, or
       with fast devices at 105 C and R and C at 0.8 at either end of the
       supply (section 10, gain_room_200). At 120 mVppd the AGC flags a
       failure at the locked corners (model, row agc_fail); with R and C at
       1.2 it can train without a flag at 0 C, and at tt at 25 C (section
       10, crossed_corners and gain_room_120_crossed).
   * - ``ck0`` to ``ck3``
     - in
     - ``vdd_clk``
     - 2 GHz, rail to rail, 125 ps apart; ``ck0`` is also ``clk_2g_i``
   * - ``rst_ni``
     - in
     - logic
     - asserted low, asynchronous assertion
   * - ``reg_addr_i``, ``reg_wdata_i``, ``reg_we_i``
     - in
     - logic
     - 6, 16 and 1 bits, sampled on the rising edge of ``clk_word_o``
   * - ``word_o``, ``word_valid_o``
     - out
     - logic
     - 32 bits (16 Gray symbols) and 1 bit, on ``clk_word_o``
   * - ``clk_word_o``
     - out
     - logic
     - 500 MHz, ``ck0`` divided by four
   * - ``reg_rdata_o``
     - out
     - logic
     - 16 bits, on ``clk_word_o``
   * - ``agc_done_o``, ``agc_fail_o``, ``prbs_lock_o``
     - out
     - logic
     - 1 bit each, on ``clk_word_o``
   * - ``t1`` to ``t15`` (``vga_therm_o``)
     - internal
     - logic to ``vdd_fe``
     - VGA switch enables, rail to rail, a thermometer of the code
   * - ``d0_1`` to ``d3_7`` (``slice_therm_i``)
     - internal
     - ``vdd_adc`` to logic
     - SR-latch outputs, rail to rail, in the valid window that the logic's
       constraints take from the lane (section 6.3)
   * - ``vdd_fe``, ``vdd_adc``, ``vdd_clk``
     - supply
     - own
     - 0.7 V +-5 %: termination bias, CTLE and VGA; comparators and ladder;
       clock buffers
   * - ``vss``
     - supply
     - common
     - 0 V

3. Default conditions
=====================

Every figure of section 6 is given at the three locked corners below. The
slow corner pairs slow devices with high R and C, and the fast corner fast
devices with low R and C. The IP's resistors and capacitors are ideal with a
+-20 % spread, and every local net carries a wire load of 0.15 fF, which does
not spread. Mismatch is a threshold offset of sigma 30 mV on one fin over the
square root of the fin count.

.. corners-begin
.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply, V
     - temperature, C
     - R scale
     - C scale
   * - tt
     - tt
     - 0.700
     - 25
     - 1
     - 1
   * - ss
     - ss
     - 0.665
     - 105
     - 1.2
     - 1.2
   * - ff
     - ff
     - 0.735
     - 0
     - 0.8
     - 0.8
.. corners-end

Unless a row says otherwise, the conditions are those of the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - condition
   * - source
     - PAM4 PRBS7 at 8 GBd, 50 ohm a leg, 25 ps edges, 150 fF, coupled by
       100 nF a leg; its open-circuit swing is twice the input swing
   * - input swing
     - 200 mVppd for the transistor lanes, 120 to 800 mVppd for the model's
       AGC cases, each the far-end source's swing into a matched 100 ohm
       load ahead of the channel
   * - channel
     - package substrate and flex as a 2 x 40-section RLGC ladder with skin
       and dielectric loss, 7.0 dB at 4 GHz
   * - clocks
     - four 2 GHz bench phases through 50 ohm with 20 ps edges
   * - VGA code and phase
     - the code that ``rx_logic`` holds on the model and the phase that
       centres the model's eye, at each corner
   * - model noise and jitter
     - 2 mV rms at the pads, white to 8 GHz, and 1 ps rms source jitter
   * - transistor noise
     - none: ngspice's transient is silent

4. Operation
============

After reset the training sequencer waits ``T_START`` (1 ms by default), the
time that the centre tap needs to charge the coupling capacitors at power-up.
The AGC then tries code 8 and clears or keeps each of the four code bits by
the count of full-scale codes in a window of W words. Linear steps follow
toward half of the outer symbols. Once a step would undo the previous one,
the last two codes bracket that centre, and the lower one is held only when
its count lies within a third of the upper one's distance from the centre,
because below the outer threshold the outer eye closes three times as fast
as above it. The code is then held,
``agc_done_o`` is asserted, and the PRBS7 checker locks. The held code moves
only after M windows outside a wider hold window, so that it never changes
at a fixed input. An input below range drives the code to 15 with too few
full-scale codes, and ``agc_fail_o`` is asserted within the time-out. The
registers, time-outs and status bits are listed in the receive logic
document, sections 3 and 5.

The training trace below shows the AGC code against words on the model at
the typical corner, from reset at 120, 200 and 800 mVppd with the model's
noise and jitter (``doc/plots/training_trace.py``).

.. image:: plots/training_trace.png
   :width: 600

5. Link budget
==============

.. budget-begin

The channel's S21 is taken from the RLGC ladder by its ABCD matrices, as a
scikit-rf network. Its loss is 7.01 dB at 4 GHz. The ladder's pulse response to
one 125 ps symbol, simulated in ngspice, and the inverse FFT of S21 differ by
at most 0.19 % of the peak, and their peaks lie 0.0 ps apart. The main cursor
is 0.636 of the incident pulse.

The table gives the BER estimate of each corner at 200 mVppd. The eyes, margins,
levels and offsets are transistor figures (schematic) of the closing CI run of commit 7bf4173, and the noise
and jitter are those that the model assumes. Three figures separated by a slash
belong to the lower, middle and upper eye.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - eye at the sampling instants (mV)
     - 75.1
     - 82.1
     - 107.4
   * - three eyes at the sampling instants (mV)
     - 78.9 / 75.1 / 76.7
     - 86.1 / 82.5 / 82.1
     - 114.5 / 107.4 / 117.7
   * - eye centre less threshold (mV)
     - +1.4 / +0.5 / -1.1
     - -7.2 / -0.2 / +7.3
     - -24.4 / +1.0 / +24.1
   * - largest threshold error (mV)
     - 1.10
     - 0.60
     - 1.65
   * - front-end offset sigma (mV)
     - 1.74
     - 2.53
     - 1.58
   * - comparator offset sigmas (mV)
     - 3.05 / 3.74 / 4.39
     - 3.05 / 3.22 / 4.10
     - 2.67 / 3.92 / 4.53
   * - baseline wander (mV rms)
     - 0.89
     - 0.75
     - 1.42
   * - gain, pads to ADC input
     - 2.80
     - 2.84
     - 3.64
   * - noise at the slice (mV rms)
     - 5.61
     - 5.69
     - 7.28
   * - jitter term (mV rms)
     - 1.63
     - 1.59
     - 1.75
   * - total sigma (mV)
     - 7.55
     - 7.64
     - 9.01
   * - Q, nearer edge of the worst eye
     - 4.79
     - 4.33
     - 3.68
   * - log10 BER estimate
     - -6.8
     - -6.0
     - -4.6
   * - log10 BER estimate, comparator sigmas x 0.73
     - -7.7
     - -6.7
     - -4.9
   * - log10 BER estimate, comparator sigmas x 1.65
     - -4.9
     - -4.6
     - -3.8
   * - Q, noise and jitter alone
     - 6.18
     - 5.63
     - 4.18
   * - log10 BER estimate, noise and jitter alone
     - -10.0
     - -8.9
     - -5.6

The highest estimate is -4.6 (log10 BER) at ff, where the largest term of the
total sigma is the noise. A sigma from 10 draws bounds the true sigma only within
0.73 to 1.65 times its value (90 %), so the two rows after the estimate give the
rate with every comparator sigma at either end. The row ber_estimate of the model
bench judges the point estimate, computed by the same function on the model's eye.

The next table gives the estimate of each mismatch draw of the ENOB bench (seeds
1 to 10) in the same run. In a draw, the decision thresholds at -2, 0 and +2 LSB
sit at that draw's own places, which replace the largest threshold error and the
comparator offset. The front-end offset stays a Gaussian term beside the noise
and jitter. The mean over the draws is the log10 of the BER averaged over them,
and the worst draw is the one of highest BER. Three errors separated by a slash
belong to the km2, k0 and kp2 thresholds.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - log10 BER estimate, draw 1
     - -8.9
     - -6.4
     - -5.3
   * - log10 BER estimate, draw 2
     - -7.6
     - -5.7
     - -4.9
   * - log10 BER estimate, draw 3
     - -9.2
     - -8.0
     - -6.0
   * - log10 BER estimate, draw 4
     - -7.9
     - -7.3
     - -6.2
   * - log10 BER estimate, draw 5
     - -8.0
     - -6.0
     - -4.9
   * - log10 BER estimate, draw 6
     - -8.6
     - -8.0
     - -6.4
   * - log10 BER estimate, draw 7
     - -8.4
     - -7.5
     - -6.1
   * - log10 BER estimate, draw 8
     - -8.1
     - -5.9
     - -4.8
   * - log10 BER estimate, draw 9
     - -7.0
     - -7.3
     - -5.8
   * - log10 BER estimate, draw 10
     - -8.3
     - -6.5
     - -4.9
   * - log10 BER estimate, mean over the draws
     - -7.8
     - -6.3
     - -5.2
   * - worst draw
     - 9
     - 2
     - 8
   * - threshold errors of the worst draw (mV)
     - +2.75 / +2.10 / +7.65
     - +0.57 / +6.58 / -6.84
     - +0.45 / -4.25 / -5.84
   * - Q, nearer edge, worst draw
     - 4.81
     - 4.17
     - 3.72
   * - log10 BER estimate, worst draw
     - -7.0
     - -5.7
     - -4.8

The worst draw of all is seed 8 at ff, with an estimate of -4.8 (log10 BER).
Like the average above, every per-draw figure is an estimate under 2 mV rms of
noise at the pads and 1 ps rms of jitter, not a measured rate.

The estimate rests on these assumptions:

- Noise of 2 mV rms at the pads (white to 8 GHz) and 1 ps rms source jitter,
  as in the model. ngspice's transient is silent, so neither is in the lane's eye.
- The noise reaches the slice through the gain of the main cursor from the pads to
  the ADC input. The pads' main cursor is 0.636 of the incident pulse, from the
  ladder's pulse response (7.01 dB loss at 4 GHz), so CTLE peaking above the
  symbol rate is not weighted.
- The jitter acts through the slope at the sampling instant of a triangular eye
  that closes at the lane's early and late margins and peaks at the best-phase eye.
- Each eye is scaled from its best-phase height by the ratio of the smallest
  eyes at the sampling instants and at the best phase. Its centre is the mean
  of the two level means around it, and its threshold lies at -2, 0 or +2 LSB.
- The largest threshold error moves every threshold toward its nearer edge.
- The front-end and comparator offsets are random, so they are added to the
  noise as Gaussian terms, and the estimate is an average over mismatch draws.
  Each decision comparator (k = -2, 0, +2) takes its own sigma over the ENOB
  bench's draws at the corner, about its own mean. The last two rows of the first
  table leave the offsets out.
- The comparators' gates are coupled through Cc and biased through Rb, so random
  (scrambled) symbols of rms sigma_s leave their content under the coupling corner
  fc as a baseline wander on every threshold, sigma_s x sqrt(pi x fc / 8 GHz) rms:
  the symbols' power spreads evenly to 4 GHz, and a first-order high-pass removes
  the part within its noise bandwidth of pi x fc / 2. sigma_s is the rms of the
  lane's four level means, and fc the corner that the model bench's characteriser
  measures at the corner. The wander joins the Gaussian terms, and PRBS7, whose
  lowest line lies at 63 MHz, cannot show it in the lane.
- Per draw, the three decision thresholds take the errors that the ENOB bench
  prints for that draw at the corner, and only the front-end offset is a Gaussian
  term. An error is the threshold's place at the ADC input less k LSB.
- Tails are Gaussian and every level has a probability of 1/4. With Gray coding a
  symbol error to an adjacent level costs one bit of two, so BER is about SER/2.
- A lane run compares 128 symbols, so no rate is measured. Every rate here is an
  estimate.

.. budget-end

The channel's loss is plotted below against the RLGC line that the ladder
approximates (``doc/plots/channel_loss.py``).

.. image:: plots/channel_loss.png
   :width: 500

The BER estimate against the sampling instant and against an offset added to
every threshold is plotted below (``doc/link_budget.py``), averaged over the
mismatch draws, for the worst draw, and without offsets.

.. image:: plots/bathtub.png
   :width: 600

6. Results at every corner
==========================

6.1 Specification and project rows
-----------------------------------

The table below gives every row of the specification and of the project at
every corner where it is run, with its limit. It is generated by
``doc/results.py`` from the ``spec/values.csv`` of
``signoff run signoff/lane.toml`` in the closing CI run of this revision
(``.ci/run`` in a fresh clone with an empty HOME), kept unchanged as
``doc/values.csv``. The column "from" says whether a figure comes from the
schematic (ngspice on the SPICE netlists, no layout extracted), the model,
the RTL or the routed layout of the logic, timed with the parasitics that
the flow extracts from it. The column "bench" names the
bench of that run that printed it, at the corner of its column. A row with
one corner is run only there, "not run" marks a row with no figure in the
run, and "(unmet)" marks a figure outside its limit. The rows of the logic
(``logic``, ``reset`` and ``flow``) take no transistor corner and stand in the
tt column, and each flow row names the Liberty corner that it was timed at.
The model's rows are estimates under the noise and jitter of section 3.

.. results-begin
.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - from
     - bench
   * - channel_loss
     - at least 6.8 and at most 7.2 dB
     - 7.011
     - 7.011
     - 7.011
     - schematic
     - channel
   * - prbs_tt
     - at most 0 symbols
     - 0
     -  
     -  
     - schematic
     - lane
   * - prbs_tt_count
     - at least 127 symbols
     - 128
     -  
     -  
     - schematic
     - lane
   * - prbs
     - at most 0 symbols
     - 0
     - 0
     - 0
     - schematic
     - lane
   * - prbs_count
     - at least 127 symbols
     - 128
     - 128
     - 128
     - schematic
     - lane
   * - vga_gain_range
     - at least 14 dB
     - 17.4
     - 16.23
     - 17.47
     - schematic
     - vga_ac
   * - vga_step_min
     - at least 0.5 dB
     - 1.132
     - 1.039
     - 1.14
     - schematic
     - vga_ac
   * - vga_step_max
     - at most 1.3 dB
     - 1.204
     - 1.138
     - 1.193
     - schematic
     - vga_ac
   * - vga_bandwidth
     - at least 5 GHz
     -  
     - 5.247
     -  
     - schematic
     - vga_ac
   * - vga_group_delay
     - at most 8 ps
     -  
     - 7.866
     -  
     - schematic
     - vga_ac
   * - adc_enob
     - at least 2.5 bits
     - 2.938
     - 2.925
     - 2.935
     - schematic
     - adc_enob
   * - adc_enob_draws
     - at least 10 draws
     - 10
     - 10
     - 10
     - schematic
     - adc_enob
   * - agc_binary_min
     - at least 4 steps
     - 4
     - 4
     - 4
     - model
     - model
   * - agc_binary_max
     - at most 4 steps
     - 4
     - 4
     - 4
     - model
     - model
   * - agc_linear
     - at most 3 steps
     - 3
     - 3
     - 2
     - model
     - model
   * - agc_hold
     - at most 1 codes
     - 0
     - 0
     - 0
     - model
     - model
   * - agc_hold_words
     - at least 100000 words
     - 100030
     - 100032
     - 100030
     - model
     - model
   * - agc_in_range
     - at most 0 runs
     - 0
     - 0
     - 0
     - model
     - model
   * - agc_fail
     - at least 1 flag
     - 1
     - 1
     - 1
     - model
     - model
   * - model_eye
     - at most 20 %
     - 2.68
     - 2.25
     - 0.78
     - model and schematic
     - lane
   * - energy
     - at most 0.8 pJ/bit
     - 0.5617
     -  
     -  
     - schematic
     - lane
   * - eye_ss
     - at least 45 mV (stretch)
     -  
     - 83.78
     -  
     - schematic
     - lane
   * - prbs_wire2
     - at most 0 symbols (stretch)
     -  
     - 0
     -  
     - schematic
     - lane_wire2
   * - prbs_wire2_count
     - at least 127 symbols (stretch)
     -  
     - 128
     -  
     - schematic
     - lane_wire2
   * - vga2_gain_range
     - at least 14 dB (stretch)
     - 17.4
     - 16.23
     - 17.47
     - schematic
     - vga_ac_wire2
   * - vga2_step_min
     - at least 0.5 dB (stretch)
     - 1.132
     - 1.039
     - 1.14
     - schematic
     - vga_ac_wire2
   * - vga2_step_max
     - at most 1.3 dB (stretch)
     - 1.204
     - 1.138
     - 1.193
     - schematic
     - vga_ac_wire2
   * - vga2_bandwidth
     - at least 5 GHz (stretch)
     -  
     - 5.333
     -  
     - schematic
     - vga_ac_wire2
   * - vga2_group_delay
     - at most 8 ps (stretch)
     -  
     - 10.68 (unmet)
     -  
     - schematic
     - vga_ac_wire2
   * - prbs_vga2
     - at most 0 symbols (stretch)
     -  
     - 0
     -  
     - schematic
     - lane_vga2
   * - eye_vga2_ss
     - at least 45 mV (stretch)
     -  
     - 83.64
     -  
     - schematic
     - lane_vga2
   * - logic_bench
     - at most 0 checks
     - 0
     -  
     -  
     - RTL on the model
     - logic
   * - logic_cases
     - at least 6 cases
     - 14
     -  
     -  
     - RTL on the model
     - logic
   * - logic_reset
     - at most 0 outputs
     - 0
     -  
     -  
     - RTL
     - reset
   * - flow_route
     - at most 0 violations
     - 0
     -  
     -  
     - routed layout
     - flow
   * - flow_setup_slow
     - at least 0 ns
     - 0.008591
     -  
     -  
     - routed layout
     - flow
   * - flow_hold_slow
     - at least 0 ns
     - 0.02867
     -  
     -  
     - routed layout
     - flow
   * - flow_setup_fast
     - at least 0 ns
     - 0.05848
     -  
     -  
     - routed layout
     - flow
   * - flow_hold_fast
     - at least 0 ns
     - 0.02153
     -  
     -  
     - routed layout
     - flow
   * - flow_derate
     - at least 5 %
     - 5
     -  
     -  
     - routed layout
     - flow
   * - afe_offset
     - at most 6 mV
     - 1.742
     - 2.526
     - 1.581
     - schematic
     - afe_offset
   * - vcm_settle
     - at most 1000 us
     - 760.5
     - 898.1
     - 619
     - schematic
     - rx_term
   * - comparator_offset
     - at most 5.5 mV
     - 4.76
     - 4.84
     - 4.54
     - schematic
     - adc_enob
   * - adc_thresholds
     - at most 5 mV
     - 1.1
     - 0.6
     - 1.65
     - schematic
     - comparator
   * - eye_sampling
     - at least 45 mV (stretch)
     - 75.11
     - 82.08
     - 107.4
     - schematic
     - lane
   * - margin_early
     - at least 25 ps (stretch)
     - 24.25 (unmet)
     - 27.01
     - 64.21
     - schematic
     - lane
   * - margin_late
     - at least 25 ps (stretch)
     - 61.56
     - 32.17
     - 33.6
     - schematic
     - lane
   * - ladder_threshold_shift
     - at most 2 mV
     - 0.006
     - 0.434
     - 0.006
     - schematic
     - ladder_share
   * - ladder_tap_ripple
     - at most 2 mV
     - 0.334
     - 0.198
     - 0.576
     - schematic
     - ladder_share
   * - threshold_drift
     - at most 1 mV
     - 0.404
     - 0.201
     - 0.709
     - schematic
     - drift
   * - agc_centring
     - at most 8 %
     - 10.74 (unmet)
     - 10.1 (unmet)
     - 12.4 (unmet)
     - model
     - model
   * - hold_bit_errors
     - at most 0 bits (stretch)
     - 0
     - 1 (unmet)
     - 3 (unmet)
     - model
     - model
   * - ber_estimate
     - at most -5 log10 (stretch)
     - -6.625
     - -5.841
     - -6.457
     - model
     - model
   * - agc_hold_changes
     - at most 0 changes
     - 0
     - 0
     - 0
     - model
     - model
   * - tt_par_vga_gain
     - at most 0.1 dB
     - 0.00042
     -  
     -  
     - model
     - model
   * - prbs_vga2_count
     - at least 127 symbols (stretch)
     -  
     - 128
     -  
     - schematic
     - lane_vga2
   * - eye_sampling_vga2
     - at least 45 mV (stretch)
     -  
     - 83.16
     -  
     - schematic
     - lane_vga2
   * - margin_early_vga2
     - at least 25 ps (stretch)
     -  
     - 26.49
     -  
     - schematic
     - lane_vga2
   * - margin_late_vga2
     - at least 25 ps (stretch)
     -  
     - 32.54
     -  
     - schematic
     - lane_vga2
   * - eye_wire2_ss
     - at least 45 mV (stretch)
     -  
     - 83.13
     -  
     - schematic
     - lane_wire2
   * - eye_sampling_wire2
     - at least 45 mV (stretch)
     -  
     - 81.01
     -  
     - schematic
     - lane_wire2
   * - margin_early_wire2
     - at least 25 ps (stretch)
     -  
     - 27.43
     -  
     - schematic
     - lane_wire2
   * - margin_late_wire2
     - at least 25 ps (stretch)
     -  
     - 31.3
     -  
     - schematic
     - lane_wire2
   * - prbs_800
     - at most 0 symbols
     -  
     - 0
     -  
     - schematic
     - lane
   * - prbs_800_count
     - at least 127 symbols
     -  
     - 128
     -  
     - schematic
     - lane
   * - eye_sampling_800
     - at least 45 mV (stretch)
     -  
     - 38.94 (unmet)
     -  
     - schematic
     - lane
   * - margin_early_800
     - at least 25 ps (stretch)
     -  
     - 11.83 (unmet)
     -  
     - schematic
     - lane
   * - margin_late_800
     - at least 25 ps (stretch)
     -  
     - 42.68
     -  
     - schematic
     - lane
   * - lane_800_vppd
     - at least 800 and at most 800 mV
     -  
     - 800
     -  
     - schematic
     - lane
   * - lane2_victim_errors
     - at most 0 symbols
     -  
     - 0
     -  
     - schematic
     - lane2
   * - lane2_victim_symbols
     - at least 127 symbols
     -  
     - 128
     -  
     - schematic
     - lane2
   * - lane2_eye_loss
     - at least -5 and at most 5 mV
     -  
     - 0
     -  
     - schematic
     - lane2
   * - vga2_wire_scale
     - at least 2 and at most 2 times
     - 2
     - 2
     - 2
     - schematic
     - vga_ac_wire2
   * - lane_vga2_wire_scale
     - at least 2 and at most 2 times
     -  
     - 2
     -  
     - schematic
     - lane_vga2
   * - lane_wire2_wire_scale
     - at least 2 and at most 2 times
     -  
     - 2
     -  
     - schematic
     - lane_wire2
   * - vga_bandwidth_load2
     - at least 5 GHz
     -  
     - 4.528 (unmet)
     -  
     - schematic
     - vga_ac_load2
   * - vga_group_delay_load2
     - at most 8 ps
     -  
     - 17.45 (unmet)
     -  
     - schematic
     - vga_ac_load2
   * - vga_load2_adc_load
     - at least 2 and at most 2 ADCs
     -  
     - 2
     -  
     - schematic
     - vga_ac_load2
   * - gain_room_200
     - at least 1 dB
     - -0.117 (unmet)
     - -4.61 (unmet)
     - -1.418 (unmet)
     - schematic
     - gain_room
   * - gain_room_800
     - at least 1 dB
     - 0.985 (unmet)
     - 1.529
     - 0.111 (unmet)
     - schematic
     - gain_room
   * - gain_room_120
     - at least 0.5 dB
     - 1.458
     - 2.1
     - 3.231
     - schematic
     - gain_room
   * - gain_room_120_crossed
     - at least 0.5 dB (stretch)
     - -1.317 (unmet)
     - -1.066 (unmet)
     - -2.643 (unmet)
     - schematic
     - gain_room
   * - rlm_800
     - at least 0.95 ratio
     - 1.035
     - 0.7967 (unmet)
     - 1.103
     - schematic
     - gain_room
   * - ctle_dc_gain
     - at least -4 and at most -2 dB
     - -3.01
     - -3.155
     - -3.016
     - schematic
     - ctle_ac
   * - ctle_peaking_4ghz
     - at least 4.5 and at most 7.5 dB
     - 5.939
     - 5.488
     - 4.807
     - schematic
     - ctle_ac
.. results-end

6.2 Eyes
--------

The eyes below are drawn at the ADC input from the transistor lane runs of
the same CI run (``doc/plots/lane_eye.py``). A transistor lane compares 128
symbols after 36 symbols of settling, so it shows the eye and proves no low
error rate. The eye rows of the specification are taken at the best phase,
and the rows ``eye_sampling``, ``margin_early`` and ``margin_late`` give the
eye and the timing margins where the slices sample. The model's eye differs
from the transistors' by 2.68 % (tt), 2.25 % (ss) and 0.78 % (ff) at the best
phase (row ``model_eye``, the table of section 6.1; model against
schematic). Where the slices sample it differs by 8.35 % (tt), 1.42 % (ss)
and 3.48 % (ff) (``eye_model_sampling_error_pct``, printed by the lane
bench but not a row, in the CI run of commit bf904b3, whose values.csv is
the same as that of section 6.1; model against schematic).

.. image:: plots/lane_eye_tt.png
   :width: 500

.. image:: plots/lane_eye_ss.png
   :width: 500

.. image:: plots/lane_eye_ff.png
   :width: 500

The eye below is drawn from the ``lane`` bench's 800 mVppd deck at ss of the
same CI run, on the code and instant that the model finds. The model's eye
leads the transistors' at these low codes, so the slices sample nearer the
early edge than at 200 mVppd (``doc/notes/lane_800.rst``). That deck prints
an eye of 69.96 mV at the best phase and 38.96 mV where the slices sample,
with 12.49 ps of early and 42.71 ps of late margin there (schematic); the
model's eye at the same instant is 77.17 mV, 98.06 % above the
transistors'.

.. image:: plots/lane_eye_800_ss.png
   :width: 500

6.3 Logic layout
----------------

The logic is placed and routed by the kit's stock OpenROAD flow
(``flow/``, bench ``flow``) at the slow and fast Liberty corners, and its
routed timing is taken one Liberty corner at a time with a 5 % derate early
and late. The constraints give each slice's latch outputs a valid window
from 206.7 ps to 563.7 ps after the slice's own sampling edge (schematic).
The lanes of the closing CI run of commit e96e1bc, on steps of at most
2 ps, open that window at 204.6 ps at the latest (the 800 mVppd deck at ss)
and close it at 563.8 ps at the earliest (ff), inside the constraints. The
constraints' window also holds the 1 ps lanes of commit f4d7a0a (206.2 ps
and 563.7 ps), and the 2 ps step is not used to move it
(``doc/notes/lane_time_step.rst``). Those lanes ran on the four-device
comparators. On the coupled comparators the lane at ss opens the window at
290.4 ps, and the capture flop of its latest slice sees -0.4 ps of setup
margin in the bench's capture model (closing CI run of commit 7bf4173,
schematic), so at ss the routed timing does not bound the transistor lane.
The receive logic document, section 4, gives every lane, and the open items
carry it (capture_timing_ss). The constraints time every word-clock port against
``clk_word_o`` at its pin. The flow's rows are in section 6.1, and the
OpenROAD flow note (``doc/notes/openroad_flow.rst``) records what failed on
the way. The routed block is shown below (``doc/plots/layout.py``, drawn from
the flow's GDS, which is not kept).

.. image:: plots/layout.png
   :width: 500

6.4 ADC comparators
-------------------

Each comparator is a StrongARM with a two-device input pair and an SR latch.
Each input device's gate is coupled from its ADC input through Cc and biased
at a ladder tap through Rb. The p gate rests at r_mk and the n gate at r_pk,
both at r_0 for k = 0, so comparator k decides the sign of
a (inp - inn) - (r_pk - r_mk) and trips at (r_pk - r_mk) / a, with
a = Cc / (Cc + Cgate). The ladder's span is scaled by a, 0.9932 at tt, so
the thresholds sit at k LSB. Dummy devices as large as the input devices
cancel the gate-to-drain coupling of the kickback. No offset trim is applied.

The sizes are given in the table below (``spice/adc_slice.sp``).

.. list-table::
   :header-rows: 1

   * - comparators
     - input pair
     - Cc
     - Rb
     - role
   * - k = -3, +3
     - 128 fins a device
     - 860 fF
     - 1.625 Mohm
     - full scale, counted by the AGC
   * - k = -2, 0, +2
     - 128 fins a device
     - 860 fF
     - 1.625 Mohm
     - symbol decisions
   * - k = -1, +1
     - 64 fins a device
     - 440 fF
     - 3.25 Mohm
     - thermometer only

Rb (Cc + Cgate) is near 1.4 us, so the input coupling's high-pass corner
stays under 0.2 MHz at R and C of 0.8. Cc is four times what the division
needs, because the kick that decisions leave on the gates and Rb times the
devices' net gate current move the thresholds slowly in traffic, and both
fall as 1 / Cc at one corner. The remaining moves are the drift figures
below, and the model's thresholds carry them. The capacitors are ideal in
the schematic (41.6 pF an ADC), because the kit has no capacitor device. The BER estimate carries the
baseline wander that the corner makes of scrambled symbols (section 5). The
tables are generated by ``doc/results.py`` from the runs that they name.

.. adc-begin

Offsets over the ten fixed-seed draws, adc_enob, the closing CI run of commit 7bf4173 (schematic):

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - tt
     - ss
     - ff
   * - offset sigma, k = -3
     - mV
     - 3.84
     - 4.49
     - 4.01
   * - offset sigma, k = -2
     - mV
     - 3.04
     - 3.05
     - 2.67
   * - offset sigma, k = -1
     - mV
     - 3.95
     - 4.07
     - 4.04
   * - offset sigma, k = 0
     - mV
     - 3.74
     - 3.21
     - 3.92
   * - offset sigma, k = +1
     - mV
     - 4.1
     - 3.96
     - 4.16
   * - offset sigma, k = +2
     - mV
     - 4.39
     - 4.1
     - 4.53
   * - offset sigma, k = +3
     - mV
     - 4.76
     - 4.84
     - 4.54
   * - largest sigma of k = -3, -2, 0, +2, +3
     - mV
     - 4.76
     - 4.84
     - 4.54
   * - largest threshold error of the draws
     - mV
     - 9.161
     - 9.086
     - 9.327
   * - ENOB, worst draw
     - bits
     - 2.938
     - 2.925
     - 2.935
   * - draws
     -  
     - 10
     - 10
     - 10

Steady threshold moves in random PAM4 traffic, drift, the closing CI run of commit 7bf4173 (schematic):

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - tt
     - ss
     - ff
   * - drift, k = -3
     - mV
     - -0.386
     - -0.201
     - -0.709
   * - drift, k = -2
     - mV
     - -0.244
     - -0.121
     - -0.534
   * - drift, k = 0
     - mV
     - -0.007
     - -0.008
     - -0.012
   * - drift, k = +2
     - mV
     - 0.256
     - 0.108
     - 0.534
   * - drift, k = +3
     - mV
     - 0.404
     - 0.182
     - 0.709
   * - largest drift
     - mV
     - 0.404
     - 0.201
     - 0.709

Input coupling from the characteriser and the wander that the BER estimate carries, model, the closing CI run of commit 7bf4173 (model on characterised schematic blocks):

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - tt
     - ss
     - ff
   * - coupling gain a, in reset
     -  
     - 0.9932
     - 0.9946
     - 0.9909
   * - coupling high-pass corner
     - Hz
     - 113149
     - 78702
     - 176385
   * - baseline wander of scrambled symbols
     - mV rms
     - 0.914
     - 0.741
     - 1.254

.. adc-end

7. Doubled wire loads
=====================

No analog layout is drawn, so every local net carries an estimated wire load
of 0.15 fF. The VGA, the block most sensitive to parasitics, is run again
with its own wire loads at 0.30 fF and returned to the lane, and the lane is
also run with every wire load at 0.30 fF, both lanes at ss. The table below
gives each margin with single and doubled wire loads from the same run as
section 6. The change is the doubled figure less the single-wire one, first
with the VGA's wires doubled and then with every wire doubled. The wire-load
document (``doc/wire_loads.rst``) names the bench behind each column.

.. wire-loads-begin
.. list-table::
   :header-rows: 1

   * - quantity
     - corner
     - single wire
     - VGA wires doubled
     - every wire doubled
     - change
   * - gain range, dB
     - tt
     - 17.4
     - 17.4
     - n/a
     - -0.001
   * - gain range, dB
     - ss
     - 16.23
     - 16.23
     - n/a
     - 0
   * - gain range, dB
     - ff
     - 17.47
     - 17.47
     - n/a
     - -0.001
   * - smallest step, dB
     - tt
     - 1.132
     - 1.132
     - n/a
     - 0
   * - smallest step, dB
     - ss
     - 1.039
     - 1.039
     - n/a
     - 0
   * - smallest step, dB
     - ff
     - 1.14
     - 1.14
     - n/a
     - 0
   * - largest step, dB
     - tt
     - 1.204
     - 1.204
     - n/a
     - 0
   * - largest step, dB
     - ss
     - 1.138
     - 1.138
     - n/a
     - 0
   * - largest step, dB
     - ff
     - 1.193
     - 1.193
     - n/a
     - 0
   * - bandwidth, GHz
     - ss
     - 5.247
     - 5.333
     - n/a
     - +0.086
   * - group-delay variation, ps
     - ss
     - 7.866
     - 10.68 (unmet)
     - n/a
     - +2.81
   * - eye at the best phase, mV
     - ss
     - 83.78
     - 83.64
     - 83.13
     - -0.14 / -0.65
   * - eye at the sampling instants, mV
     - ss
     - 82.08
     - 83.16
     - 81.01
     - +1.08 / -1.07
   * - early timing margin, ps
     - ss
     - 27.01
     - 26.49
     - 27.43
     - -0.52 / +0.42
   * - late timing margin, ps
     - ss
     - 32.17
     - 32.54
     - 31.3
     - +0.37 / -0.87
   * - symbol errors, symbols
     - ss
     - 0
     - 0
     - 0
     - 0 / 0
   * - symbols checked, symbols
     - ss
     - 128
     - 128
     - 128
     - 0 / 0
.. wire-loads-end

8. Crossed corners
==================

The locked corners tie temperature, supply and the R and C spread to the
process. Each block's shortest bench and the model's training cases were
also run once, outside CI, at the five crossings below (``make crossed``,
``crossed/crossed.toml``), on commit cb81303: before the enlarged
comparators, the weighted centring and the new sampling instant, and not
rerun after them.

.. crossings-begin
.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply, V
     - temperature, C
     - R scale
     - C scale
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 1.2
     - 1.2
   * - ff_hot_low
     - ff
     - 0.665
     - 105
     - 0.8
     - 0.8
   * - ss_low_rc
     - ss
     - 0.665
     - 105
     - 0.8
     - 0.8
   * - ff_high_rc
     - ff
     - 0.735
     - 0
     - 1.2
     - 1.2
   * - ss_cold_low_rc
     - ss
     - 0.665
     - 0
     - 0.8
     - 0.8
.. crossings-end

The table below gives every row judged at a crossing, taken from
``crossed/results.md``, which ``crossed/run.py`` wrote from those runs.
Every figure comes from the schematic, the model's from the model
characterised on the schematic at that crossing (its training cases alone).
The lane and ``afe_offset`` were not run at the crossings. The crossed-corner
note (``doc/notes/crossed_corners.rst``, section 6) gives the cause of each
miss.

.. crossed-begin
.. list-table::
   :header-rows: 1

   * - crossing
     - bench
     - blocks
     - row
     - limit
     - figure
     - status
   * - ss_cold
     - rx_term
     - rx_term
     - vcm_settle
     - max 1000 us
     - 898.1
     - met
   * - ss_cold
     - ctle_ac
     - bias, ctle
     - ctle_dc_gain
     - min -4 max -2 dB
     - -2.847
     - met
   * - ss_cold
     - ctle_ac
     - bias, ctle
     - ctle_peaking_4ghz
     - min 4.5 max 7.5 dB
     - 6.143
     - met
   * - ss_cold
     - vga_ac
     - vga
     - vga_gain_range
     - min 14 dB
     - 17.89
     - met
   * - ss_cold
     - vga_ac
     - vga
     - vga_step_min
     - min 0.5 dB
     - 1.138
     - met
   * - ss_cold
     - vga_ac
     - vga
     - vga_step_max
     - max 1.3 dB
     - 1.282
     - met
   * - ss_cold
     - vga_ac
     - vga
     - vga_bandwidth
     - min 5 GHz
     - (6.063)
     - not at the crossings
   * - ss_cold
     - vga_ac
     - vga
     - vga_group_delay
     - max 8 ps
     - (6.404)
     - not at the crossings
   * - ss_cold
     - comparator
     - comparator, clk_buf, ref_ladder
     - adc_thresholds
     - max 5 mV
     - 3.53
     - met
   * - ss_cold
     - levels
     - ctle, vga (800 mVppd)
     - rlm_800
     - min 0.95 ratio
     - 1.001
     - met
   * - ss_cold
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_200
     - min 1 dB
     - 5.378
     - met
   * - ss_cold
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_800
     - min 1 dB
     - 1.272
     - met
   * - ss_cold
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120
     - min 0.5 dB
     -  
     - not at the crossings
   * - ss_cold
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120_crossed
     - min 0.5 dB
     - -1.186
     - missed by 1.686
   * - ss_cold
     - model
     - AGC on the model (training cases)
     - agc_binary_min
     - min 4 steps
     - 4
     - met
   * - ss_cold
     - model
     - AGC on the model (training cases)
     - agc_binary_max
     - max 4 steps
     - 4
     - met
   * - ss_cold
     - model
     - AGC on the model (training cases)
     - agc_linear
     - max 3 steps
     - 0
     - met
   * - ss_cold
     - model
     - AGC on the model (training cases)
     - agc_hold
     - max 1 codes
     -  
     - not run by the training cases
   * - ss_cold
     - model
     - AGC on the model (training cases)
     - agc_hold_words
     - min 100000 words
     -  
     - not run by the training cases
   * - ss_cold
     - model
     - AGC on the model (training cases)
     - agc_in_range
     - max 0 runs
     - 0
     - met
   * - ss_cold
     - model
     - AGC on the model (training cases)
     - agc_fail
     - min 1 flag
     - 0
     - missed by 1
   * - ff_hot_low
     - rx_term
     - rx_term
     - vcm_settle
     - max 1000 us
     - 605.2
     - met
   * - ff_hot_low
     - ctle_ac
     - bias, ctle
     - ctle_dc_gain
     - min -4 max -2 dB
     - -3.296
     - met
   * - ff_hot_low
     - ctle_ac
     - bias, ctle
     - ctle_peaking_4ghz
     - min 4.5 max 7.5 dB
     - 4.243
     - missed by 0.257
   * - ff_hot_low
     - vga_ac
     - vga
     - vga_gain_range
     - min 14 dB
     - 15.71
     - met
   * - ff_hot_low
     - vga_ac
     - vga
     - vga_step_min
     - min 0.5 dB
     - 1.03
     - met
   * - ff_hot_low
     - vga_ac
     - vga
     - vga_step_max
     - max 1.3 dB
     - 1.086
     - met
   * - ff_hot_low
     - vga_ac
     - vga
     - vga_bandwidth
     - min 5 GHz
     - (9.97)
     - not at the crossings
   * - ff_hot_low
     - vga_ac
     - vga
     - vga_group_delay
     - max 8 ps
     - (5.315)
     - not at the crossings
   * - ff_hot_low
     - comparator
     - comparator, clk_buf, ref_ladder
     - adc_thresholds
     - max 5 mV
     - 1.76
     - met
   * - ff_hot_low
     - levels
     - ctle, vga (800 mVppd)
     - rlm_800
     - min 0.95 ratio
     - 0.879
     - missed by 0.071
   * - ff_hot_low
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_200
     - min 1 dB
     - -1.405
     - missed by 2.405
   * - ff_hot_low
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_800
     - min 1 dB
     - 5.504
     - met
   * - ff_hot_low
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120
     - min 0.5 dB
     -  
     - not at the crossings
   * - ff_hot_low
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120_crossed
     - min 0.5 dB
     - 5.835
     - met
   * - ff_hot_low
     - model
     - AGC on the model (training cases)
     - agc_binary_min
     - min 4 steps
     - 4
     - met
   * - ff_hot_low
     - model
     - AGC on the model (training cases)
     - agc_binary_max
     - max 4 steps
     - 4
     - met
   * - ff_hot_low
     - model
     - AGC on the model (training cases)
     - agc_linear
     - max 3 steps
     - 0
     - met
   * - ff_hot_low
     - model
     - AGC on the model (training cases)
     - agc_hold
     - max 1 codes
     -  
     - not run by the training cases
   * - ff_hot_low
     - model
     - AGC on the model (training cases)
     - agc_hold_words
     - min 100000 words
     -  
     - not run by the training cases
   * - ff_hot_low
     - model
     - AGC on the model (training cases)
     - agc_in_range
     - max 0 runs
     - 3
     - missed by 3
   * - ff_hot_low
     - model
     - AGC on the model (training cases)
     - agc_fail
     - min 1 flag
     - 1
     - met
   * - ss_low_rc
     - rx_term
     - rx_term
     - vcm_settle
     - max 1000 us
     - 605.2
     - met
   * - ss_low_rc
     - ctle_ac
     - bias, ctle
     - ctle_dc_gain
     - min -4 max -2 dB
     - -3.103
     - met
   * - ss_low_rc
     - ctle_ac
     - bias, ctle
     - ctle_peaking_4ghz
     - min 4.5 max 7.5 dB
     - 3.405
     - missed by 1.095
   * - ss_low_rc
     - vga_ac
     - vga
     - vga_gain_range
     - min 14 dB
     - 14.56
     - met
   * - ss_low_rc
     - vga_ac
     - vga
     - vga_step_min
     - min 0.5 dB
     - 0.926
     - met
   * - ss_low_rc
     - vga_ac
     - vga
     - vga_step_max
     - max 1.3 dB
     - 1.051
     - met
   * - ss_low_rc
     - vga_ac
     - vga
     - vga_bandwidth
     - min 5 GHz
     - (7.895)
     - not at the crossings
   * - ss_low_rc
     - vga_ac
     - vga
     - vga_group_delay
     - max 8 ps
     - (3.854)
     - not at the crossings
   * - ss_low_rc
     - comparator
     - comparator, clk_buf, ref_ladder
     - adc_thresholds
     - max 5 mV
     - 3.64
     - met
   * - ss_low_rc
     - levels
     - ctle, vga (800 mVppd)
     - rlm_800
     - min 0.95 ratio
     - 0.8303
     - missed by 0.1197
   * - ss_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_200
     - min 1 dB
     - -4.735
     - missed by 5.735
   * - ss_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_800
     - min 1 dB
     - 7.81
     - met
   * - ss_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120
     - min 0.5 dB
     -  
     - not at the crossings
   * - ss_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120_crossed
     - min 0.5 dB
     - 9.026
     - met
   * - ss_low_rc
     - model
     - AGC on the model (training cases)
     - agc_binary_min
     - min 4 steps
     - 4
     - met
   * - ss_low_rc
     - model
     - AGC on the model (training cases)
     - agc_binary_max
     - max 4 steps
     - 4
     - met
   * - ss_low_rc
     - model
     - AGC on the model (training cases)
     - agc_linear
     - max 3 steps
     - 0
     - met
   * - ss_low_rc
     - model
     - AGC on the model (training cases)
     - agc_hold
     - max 1 codes
     -  
     - not run by the training cases
   * - ss_low_rc
     - model
     - AGC on the model (training cases)
     - agc_hold_words
     - min 100000 words
     -  
     - not run by the training cases
   * - ss_low_rc
     - model
     - AGC on the model (training cases)
     - agc_in_range
     - max 0 runs
     - 3
     - missed by 3
   * - ss_low_rc
     - model
     - AGC on the model (training cases)
     - agc_fail
     - min 1 flag
     - 1
     - met
   * - ff_high_rc
     - rx_term
     - rx_term
     - vcm_settle
     - max 1000 us
     - 918.6
     - met
   * - ff_high_rc
     - ctle_ac
     - bias, ctle
     - ctle_dc_gain
     - min -4 max -2 dB
     - -2.951
     - met
   * - ff_high_rc
     - ctle_ac
     - bias, ctle
     - ctle_peaking_4ghz
     - min 4.5 max 7.5 dB
     - 7.395
     - met
   * - ff_high_rc
     - vga_ac
     - vga
     - vga_gain_range
     - min 14 dB
     - 18.83
     - met
   * - ff_high_rc
     - vga_ac
     - vga
     - vga_step_min
     - min 0.5 dB
     - 1.213
     - met
   * - ff_high_rc
     - vga_ac
     - vga
     - vga_step_max
     - max 1.3 dB
     - 1.295
     - met
   * - ff_high_rc
     - vga_ac
     - vga
     - vga_bandwidth
     - min 5 GHz
     - (7.475)
     - not at the crossings
   * - ff_high_rc
     - vga_ac
     - vga
     - vga_group_delay
     - max 8 ps
     - (5.764)
     - not at the crossings
   * - ff_high_rc
     - comparator
     - comparator, clk_buf, ref_ladder
     - adc_thresholds
     - max 5 mV
     - 9.17
     - missed by 4.17
   * - ff_high_rc
     - levels
     - ctle, vga (800 mVppd)
     - rlm_800
     - min 0.95 ratio
     - 1.085
     - met
   * - ff_high_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_200
     - min 1 dB
     - 7.434
     - met
   * - ff_high_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_800
     - min 1 dB
     - -0.124
     - missed by 1.124
   * - ff_high_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120
     - min 0.5 dB
     -  
     - not at the crossings
   * - ff_high_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120_crossed
     - min 0.5 dB
     - -2.746
     - missed by 3.246
   * - ff_high_rc
     - model
     - AGC on the model (training cases)
     - agc_binary_min
     - min 4 steps
     - 4
     - met
   * - ff_high_rc
     - model
     - AGC on the model (training cases)
     - agc_binary_max
     - max 4 steps
     - 4
     - met
   * - ff_high_rc
     - model
     - AGC on the model (training cases)
     - agc_linear
     - max 3 steps
     - 0
     - met
   * - ff_high_rc
     - model
     - AGC on the model (training cases)
     - agc_hold
     - max 1 codes
     -  
     - not run by the training cases
   * - ff_high_rc
     - model
     - AGC on the model (training cases)
     - agc_hold_words
     - min 100000 words
     -  
     - not run by the training cases
   * - ff_high_rc
     - model
     - AGC on the model (training cases)
     - agc_in_range
     - max 0 runs
     - 0
     - met
   * - ff_high_rc
     - model
     - AGC on the model (training cases)
     - agc_fail
     - min 1 flag
     - 0
     - missed by 1
   * - ss_cold_low_rc
     - rx_term
     - rx_term
     - vcm_settle
     - max 1000 us
     - 605.2
     - met
   * - ss_cold_low_rc
     - ctle_ac
     - bias, ctle
     - ctle_dc_gain
     - min -4 max -2 dB
     - -2.623
     - met
   * - ss_cold_low_rc
     - ctle_ac
     - bias, ctle
     - ctle_peaking_4ghz
     - min 4.5 max 7.5 dB
     - 3.651
     - missed by 0.849
   * - ss_cold_low_rc
     - vga_ac
     - vga
     - vga_gain_range
     - min 14 dB
     - 16.36
     - met
   * - ss_cold_low_rc
     - vga_ac
     - vga
     - vga_step_min
     - min 0.5 dB
     - 1.034
     - met
   * - ss_cold_low_rc
     - vga_ac
     - vga
     - vga_step_max
     - max 1.3 dB
     - 1.186
     - met
   * - ss_cold_low_rc
     - vga_ac
     - vga
     - vga_bandwidth
     - min 5 GHz
     - (9.322)
     - not at the crossings
   * - ss_cold_low_rc
     - vga_ac
     - vga
     - vga_group_delay
     - max 8 ps
     - (7.859)
     - not at the crossings
   * - ss_cold_low_rc
     - comparator
     - comparator, clk_buf, ref_ladder
     - adc_thresholds
     - max 5 mV
     - 5.42
     - missed by 0.42
   * - ss_cold_low_rc
     - levels
     - ctle, vga (800 mVppd)
     - rlm_800
     - min 0.95 ratio
     - 0.9157
     - missed by 0.0343
   * - ss_cold_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_200
     - min 1 dB
     - -0.69
     - missed by 1.69
   * - ss_cold_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_800
     - min 1 dB
     - 5.446
     - met
   * - ss_cold_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120
     - min 0.5 dB
     -  
     - not at the crossings
   * - ss_cold_low_rc
     - gain_room
     - chain to the ADC, codes 0 and 15
     - gain_room_120_crossed
     - min 0.5 dB
     - 5.219
     - met
   * - ss_cold_low_rc
     - model
     - AGC on the model (training cases)
     - agc_binary_min
     - min 4 steps
     - 4
     - met
   * - ss_cold_low_rc
     - model
     - AGC on the model (training cases)
     - agc_binary_max
     - max 4 steps
     - 4
     - met
   * - ss_cold_low_rc
     - model
     - AGC on the model (training cases)
     - agc_linear
     - max 3 steps
     - 0
     - met
   * - ss_cold_low_rc
     - model
     - AGC on the model (training cases)
     - agc_hold
     - max 1 codes
     -  
     - not run by the training cases
   * - ss_cold_low_rc
     - model
     - AGC on the model (training cases)
     - agc_hold_words
     - min 100000 words
     -  
     - not run by the training cases
   * - ss_cold_low_rc
     - model
     - AGC on the model (training cases)
     - agc_in_range
     - max 0 runs
     - 3
     - missed by 3
   * - ss_cold_low_rc
     - model
     - AGC on the model (training cases)
     - agc_fail
     - min 1 flag
     - 1
     - met
.. crossed-end

At 200 mVppd the AGC fails to train, ending on code 15 with ``agc_fail``,
with slow devices wherever R is at 0.8, with typical devices at 25 C when R
and C are at 0.8, and with fast devices at 105 C and R and C at 0.8 at
either end of the supply: at the three crossings of the table with low R
and at conditions beyond them (section 10, gain_room_200 and
crossed_corners).

9. Lane-to-lane coupling
========================

Two lanes on one die share the reference ladder and the supplies
``vdd_fe``, ``vdd_adc`` and ``vdd_clk``. Each lane is ``rx_lane``, the lane
without a ladder of its own, and ``rx_pair`` puts two of them on one
``ref_ladder`` with one ``supply_decap`` a lane. In the benches the die's
supplies are fed from ideal board sources through ``package``, one supply
bump, one ground bump and 2 mm of substrate trace a supply (0.73 nH and
0.11 ohm, with the source of each value in
``benches/parts/package.sp``). Nothing ideal sits between the lanes from
the pads on.

The decoupling was sized on the two-ADC bench (``doc/notes/ladder_share.rst``
section 5). With the first cut, 1 pF a tap and 100 pF on ``vdd_adc`` a lane,
the taps dipped by about 8 mV as both ADCs' clocks started, and the bench
at tt missed both of its rows (4.986 mV of tap ripple and a shift of
2.841 mV, worktree run, schematic).

.. list-table::
   :header-rows: 1

   * - net
     - decoupling
     - reason
   * - each ladder tap
     - 5 pF
     - kickback and the start-up dip of two ADCs
   * - ``vdd_adc``, a lane
     - 400 pF with 1 ohm in series
     - droop and ringing at the package's resonance, damped
   * - ``vdd_clk``, a lane
     - 50 pF with 0.5 ohm
     - clock buffers' ripple
   * - ``vdd_fe``, a lane
     - 50 pF with 0.5 ohm
     - front end's ripple in the two-lane run

That is 500 pF a lane and 35 pF on the shared ladder, about 0.05 mm2 a lane
at an assumed 10 fF/um2 of MOS decoupling (not a figure of the kit). The
capacitors draw no current at rest, apart from the leakage of the devices
that would build them, which the schematic does not model, and the ladder's
0.4 mA is unchanged, so the energy per bit does not grow.

Two benches measure the coupling. ``ladder_share`` runs in CI at every
corner: the two lanes' ADCs (``adc_pair``) driven through the VGA's output
resistance at the corner, the aggressor with full-scale PAM4 (outer levels
at +-4 LSB, beyond every 800 mVppd level at code 0) on clocks aligned with
the victim's, the worst of three offsets tried. It searches the victim's 28
thresholds with the aggressor running and with its clocks and data stopped,
and judges the largest shift and the largest tap ripple. ``lane2`` runs the
two whole lanes: the victim at 200 mVppd PRBS7 on the code and phase that
the model finds, the aggressor at 800 mVppd of another PRBS7 phase on its
own code and phase, once active and once quiet on the same victim symbols.
It runs in CI at ss and is recorded at tt and ff by ``make lane2``
(``doc/notes/lane2.rst``). Ripple is the largest distance of a net from its
mean over the measured window. The tables are generated by
``doc/results.py`` from the runs that they name.

.. coupling-begin

ladder_share, the closing CI run of commit 7bf4173 (schematic):

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - tt
     - ss
     - ff
   * - largest victim threshold shift
     - mV
     - 0.006
     - 0.434
     - 0.006
   * - largest tap ripple
     - mV
     - 0.334
     - 0.198
     - 0.576
   * - vref ripple
     - mV
     - 0.204
     - 0.125
     - 0.321
   * - vdd_adc ripple
     - mV
     - 3.771
     - 2.746
     - 5.129
   * - vdd_clk ripple
     - mV
     - 1.462
     - 1.173
     - 1.764
   * - widest final bracket of the search
     - mV
     - 0.332
     - 0.293
     - 0.356
   * - victim threshold error, aggressor stopped
     - mV
     - 4.415
     - 4.548
     - 4.504
   * - source resistance a leg
     - ohm
     - 23.7
     - 43.95
     - 14.73
   * - CPU
     - s
     - 981
     - 946.4
     - 1020.8

lane2 at ss in the closing CI run of commit 7bf4173, and the recorded make lane2 runs (schematic):

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - ss
     - tt, make lane2
     - ff, make lane2
   * - victim code
     -  
     - 13
     - 12
     - 14
   * - aggressor code
     -  
     - 3
     - 1
     - 3
   * - victim symbol errors, aggressor active
     - symbols
     - 0
     - 0
     - 0
   * - victim symbol errors, aggressor quiet
     - symbols
     - 0
     - 0
     - 0
   * - victim symbols compared
     - symbols
     - 128
     - 128
     - 128
   * - eye at the best phase, active
     - mV
     - 83.4
     - 91.81
     - 107.34
   * - eye at the best phase, quiet
     - mV
     - 83.41
     - 91.81
     - 107.35
   * - eye at the sampling instants, active
     - mV
     - 82.5
     - 75.63
     - 107.25
   * - eye at the sampling instants, quiet
     - mV
     - 82.5
     - 75.63
     - 107.27
   * - eye loss at the sampling instants
     - mV
     - 0
     - 0.01
     - 0.02
   * - largest tap ripple
     - mV
     - 0.078
     - 0.163
     - 0.235
   * - vdd_fe ripple
     - mV
     - 0.491
     - 0.524
     - 0.85
   * - vdd_adc ripple
     - mV
     - 1.691
     - 2.585
     - 2.662
   * - vdd_clk ripple
     - mV
     - 0.689
     - 1.061
     - 1.116
   * - aggressor symbol errors
     - symbols
     - 0
     - 0
     - 0
   * - CPU
     - s
     - 1229.8
     - 1197.1
     - 1269.9

.. coupling-end

Both ``ladder_share`` rows hold at every corner in the closing CI run of
commit 7bf4173 (schematic). The largest shift, 0.434 mV at ss, is a
difference of two searches whose final brackets are at most 0.356 mV wide,
and the largest tap ripple is 0.576 mV at ff on r_p3, the tap nearest
``vdd_adc``. With the aggressor stopped, the bench's victim thresholds sit
up to 4.42 to 4.55 mV from k LSB, where the comparator bench behind the
real VGA finds at most 1.65 mV. The cause was not isolated, and the pending
list carries it (ladder_share_thresholds). The victim lane decodes its 128
symbols with no error beside the active aggressor at ss in that run and at
tt and ff in the recorded ``make lane2`` runs of commit 1385467, and the
aggressor's clocks run within 6.25 ps of the victim's at every corner, as
the model places both (schematic). The plot shows the victim's eyes at ss
from the closing CI run.

.. image:: plots/lane2_eye_ss.png

10. Open items
==============

The table below is generated from ``signoff/pending``, the one list of what
is not met, which CI prints. A row of the specification that stays unmet
after three recorded attempts is listed with its best figure.

.. pending-begin
.. list-table::
   :header-rows: 1

   * - item
     - state
   * - lane:spec:rlm_800
     - 0.7967 at ss against 0.95 (gain_room, worst of codes 0 to 3, closing CI run of commit 7bf4173, schematic; 0.797 in the closing CI run of commit e96e1bc; the levels bench gave the same figure in the closing CI run of commit f4d7a0a): the CTLE's 0.18 V load drop limits it, attempts in doc/notes/tail_headroom.rst
   * - lane:spec:gain_room_200
     - -4.61 dB at ss (worst condition ss_low_rc), -0.117 dB at tt, -1.418 dB at ff, against 1 dB (gain_room, closing CI run of commit 7bf4173, schematic; -4.72, -0.01 and -1.41 dB in the closing CI run of commit c17cbb7): the VGA's gm times R falls with R and temperature on the resistor-referenced bias, as R^0.65 or about 2.3 dB a gain stage from R at 1.2 to 0.8, because its input devices run in moderate inversion, and the termination against the fixed source moves 1.8 dB more; five constant-gm attempts in doc/notes/constant_gm_bias.rst held no locked VGA row
   * - lane:spec:gain_room_800
     - 0.985 dB at tt, 0.111 dB at ff, against 1 dB (1.529 dB at ss; gain_room, closing CI run of commit 7bf4173, schematic; 0.73 and -0.13 dB in the closing CI run of commit c17cbb7): code 0 lets 800 mVppd too near the outer threshold where R and gm are high; same cause and attempts as gain_room_200
   * - lane:spec:agc_centring
     - 12.40 % at ff, 10.74 % at tt and 10.10 % at ss against 8 % (model bench, closing CI run of commit 7bf4173, model, on the coupled comparators with 860 fF couplers, each comparator's own offset sigma and the drift table; 12.2 % at ff, 11.34 % at tt and 10.53 % at ss in the closing CI run of commit c17cbb7 on the weighted choice and the four-device comparators; 8.89 % at tt, 8.94 % at ss and 9.69 % at ff on the rule that holds the code nearer the count centre, first-cut comparators): the row weighs both sides of the outer threshold alike, but below it the outer eye's far edge closes three times as fast, so the linear phase holds the lower code only within a third of the upper code's distance; on the nearer-centre rule the hold made 922 bit errors at ff in three draws, on the weighted one 12 in the closing CI run of commit c17cbb7 (doc/notes/agc_centring.rst sections 4 and 5); steps of 1.03 to 1.23 dB and the full-scale comparators' offset (1.7 to 2.7 % of the level) leave more than 8 % either way
   * - lane:spec:vga_bandwidth_load2
     - 4.528 GHz at ss against 5 GHz (vga_ac_load2, closing CI run of commit 7bf4173, schematic, on the 860 fF couplers; 4.574 GHz in a worktree run of commit cba1e59, schematic, 90 ohm output stage and the coupled comparators of commit d208594; 4.275 GHz on commit e62e21e with the 150 ohm stage and first-cut coupled comparators; 4.713 GHz in the closing CI run of commit c17cbb7 with four-device comparators): two coupled ADCs in evaluation load each output with about 550 fF at ss (277 fF each, 141 fF each in reset); on the first cut a 75 ohm output stage reached 5.058 GHz but 12.010 ps, and an outer-loop pole large enough to damp it took the bandwidth below 5 GHz; attempts in doc/notes/vga_output_stage.rst section 6
   * - lane:spec:vga_group_delay_load2
     - 17.451 ps at ss against 8 ps (vga_ac_load2, closing CI run of commit 7bf4173, schematic, on the 860 fF couplers; 17.088 ps in a worktree run of commit cba1e59; 15.234 ps on commit e62e21e; 11.138 ps in the closing CI run of commit c17cbb7 with four-device comparators): same load as vga_bandwidth_load2; the gain stays flat to about 3 GHz while the group delay rises towards 4 GHz at every code (12.8 to 17.1 ps), so the loop's poles are underdamped; vga_ac with one ADC gives 7.866 ps in the same run
   * - constant_gm_bias
     - the tails stay on the resistor-referenced bias: a constant-gm reference held no locked VGA row in five attempts, because the VGA's devices run in moderate inversion (gm/Id of 11 to 13 per volt at 3.7 to 5 uA a fin at ss, gm growing as the 0.32 to 0.40 power of the current), so gm times R goes as R^0.65, 2.3 dB a stage from R at 1.2 to 0.8, and constant gm times R would need 3.2 times the current; code 0 is set by the tails' output resistance (doc/notes/constant_gm_bias.rst section 4); ratio gains close each stage to 0.35 to 0.5 dB, but the termination's 1.8 dB remains, so the gain rooms need the front-end revision
   * - vga_code15_gain
     - code 15 gives 12.59 dB at tt and 13.06 dB at ff (vga_ac), above the plan's 11.8 dB, to meet the model's 11.66 dB need for 200 mVppd at ff
   * - hold_bit_errors
     - the model's 100,000-word hold at 200 mVppd with 0.5 dB of drift, noise and jitter on, for three offset draws (3.05 Mbit checked each after lock): 0 at tt, 1 at ss and 3 at ff in the closing CI run of commit 7bf4173 (model, on the 860 fF couplers, each comparator's own offset sigma and the drift table); 0 at tt, 0 at ss and 3 at ff (1, 0 and 2) on the first coupled comparators (model bench, worktree runs of commits 731f8fb at tt and 5e63ba3 at ss and ff, model, each draw with one lock rise and the checker's word count agreeing); 0, 0 and 12 on the enlarged four-device comparators and one pooled sigma in the closing CI run of commit c17cbb7; stretch row hold_bit_errors, zero is wanted
   * - vga_loop_peaking
     - the offset loop peaks by 0.23 dB at ss and 0.65 dB at ff near 0.5 MHz since its gate low-pass; the model keeps one time constant
   * - crossed_corners
     - make crossed (outside CI), whole rerun before the enlarged comparators, the weighted centring and the new sampling instant, and not rerun after them, 35 runs, 19 rows missed (crossed/results.md, doc/notes/crossed_corners.rst section 6): every VGA row holds at the five crossings; 200 mVppd fails to train, the AGC ending on code 15 with agc_fail, with slow devices wherever R is at 0.8, with typical devices at 25 C when R and C are at 0.8, and with fast devices at 105 C and R and C at 0.8 at either end of the supply: at the crossings ss_low_rc, ff_hot_low and ss_cold_low_rc, and, with rx_logic on the model characterised on the schematic at each condition outside make crossed, at ss at 105 C with R at 0.8 and C at 1.2, at tt with R and C at 0.8 and at ff at 105 C and 0.735 V with R and C at 0.8 (gain_room_200); 120 mVppd trains unflagged where R and C are at 1.2 with the devices at 0 C (ss_cold, ff_high_rc) and with typical devices at 25 C (gain_room_120_crossed); ctle_peaking_4ghz 3.41 to 4.24 dB at the three crossings with R and C at 0.8; adc_thresholds 9.17 mV at ff_high_rc and 5.42 mV at ss_cold_low_rc; rlm_800 0.830 to 0.916 at the three low-R crossings; since the model's thresholds carry the drift table (model/params/drift.csv), which holds tt, ss and ff alone, make crossed stops at the characteriser for every crossing until each has a drift run of its own
   * - link_budget_noise
     - the datasheet's link budget refers the pad noise to the slice through the main cursor's gain, which leaves out the CTLE's peaking above the symbol rate; the model shows 4.4 to 9.0 mV rms at the slice against the plan's 5.3 mV, so the budget's noise term is low at some corners
   * - margin_early_tt
     - stretch row margin_early: 24.25 ps at tt against 25 ps (closing CI run of commit 7bf4173, lane, schematic; 27.01 ps at ss and 64.21 ps at ff): on the coupled comparators the tt lane samples 24.25 ps after the early edge of the transistors' eye and 61.56 ps before its late edge, so the instant sits off the eye's centre by more than the 6.25 ps phase step; lane2 at tt gave 24.02 ps on its own code and phase (make lane2, commit 1385467); the model's choice of phase was not changed
   * - capture_timing_ss
     - the coupled comparators decide later at ss than the four-device ones did: in the closing CI run of commit 7bf4173 (schematic) the lane at ss opens its latch-valid window at 290.4 ps after the slice's edge (251.9 ps at 800 mVppd, 270.5 ps in lane_wire2, 239.4 ps in lane_vga2; 178.0 and 224.2 ps at tt and ff), where the flow's constraints (flow/rx_logic.sdc) and doc/logic.rst section 4 assume 206.7 ps, and its capture_setup_ps is -0.4 ps against the falling edge at 250 ps plus 40 ps of insertion; the lane still decoded 128 of 128 symbols, and the window is set by the slowest decisions, those with the least overdrive, in 128 symbols; on the 215 fF couplers the lane at ss opened at 272.6 ps (worktree run of commit fc3aa3f); the routed rows flow_setup_slow and flow_hold_slow are met on the 206.7 ps constraint, which does not bound the ss lanes; the cause (the full-size dummy neutralisers on each drain, the larger couplers, or both) was not isolated, and neither a faster comparator nor a later capture edge was tried
   * - phase_800
     - the lane's 800 mVppd deck decodes 128 symbols clean at ss in CI (closing CI run of commit e96e1bc) and at tt and ff by make lane800, on the model's code and instant, but the model's eye leads the transistors' at the low codes that 800 mVppd trains to, so at ss the slices sample 12.49 ps after the early edge and the eye where they sample is 38.96 mV (stretch rows eye_sampling_800 and margin_early_800, schematic; tt and ff in doc/notes/lane_800.rst); at tt the instant falls on 3 steps, where free-running PRBS on the model decoded with errors
   * - ber_estimate
     - the stretch row is met as a point estimate at every corner, -6.625 at tt, -5.841 at ss and -6.457 at ff against -5 (model bench, closing CI run of commit 7bf4173, model, on the 860 fF couplers: each decision comparator's own sigma over ten transistor draws, averaged analytically, with 2 mV rms pad noise, 1 ps rms jitter, the baseline wander of scrambled symbols through the coupling corner, 0.914, 0.741 and 1.254 mV rms at 113, 79 and 176 kHz, and the drifted thresholds of model/params/drift.csv; -6.621, -5.814 and -6.393 with the gates at their taps), but with every comparator sigma at 1.65 times its value, the high end of the 90 % interval of a sigma from ten draws, it is -5.214 at tt, -4.355 at ss and -5.497 at ff, so at ss the lane cannot yet be shown to reach 1e-5; the nearest edge at ss lies 32.04 mV from its threshold; it is an estimate, and the wander is computed from the held levels and the corner because PRBS7 cannot show it (doc/notes/ber_estimate.rst)
   * - vga2_group_delay
     - stretch row vga2_group_delay: 10.675 ps at ss against 8 ps with the VGA's own wire loads doubled (vga_ac_wire2, closing CI run of commit 7bf4173, schematic, on the 860 fF couplers; 10.325 ps in a worktree run of commit cba1e59, 90 ohm output stage, coupled comparators of commit d208594; 13.012 ps on commit e62e21e; 9.733 ps in the closing CI run of commit e96e1bc with four-device comparators): doubled wire loads lower code 0's zero; gate poles 15 % up held it at 7.581 ps on the first-cut coupled comparator with a 110 ohm stage (commit c26bbd9), but the heavier evaluation load of commit d208594 raised every code (doc/notes/vga_output_stage.rst)
   * - gain_room_120_crossed
     - stretch row gain_room_120_crossed: -1.317 dB at tt, -1.066 dB at ss and -2.643 dB at ff against 0.5 dB (gain_room, worst of the crossings that share each corner's device models and of R and C at 0.8 and 1.2, closing CI run of commit 7bf4173, schematic; -1.344, -1.101 and -2.563 dB in the closing CI run of commit c17cbb7): where R is high and the devices cold, code 15 lifts 120 mVppd to within the outer threshold's reach, so it may train without a flag; same cause as gain_room_200, the chain's gain following R (doc/notes/constant_gm_bias.rst section 5)
   * - op_fallbacks
     - three benches still have operating points that leave plain Newton for gmin stepping, as their printed op_fallbacks give in the closing CI run of commit 7bf4173: ctle_ac 3 at every corner, the comparator bench 1 at tt and ff (on the 860 fF couplers), and the lane's transistor deck once a deck (lane 1 at tt and ff, 2 at ss with the 800 mVppd deck; lane_vga2 and lane_wire2 1); every other bench gives 0, afe_offset too since its gain table became one deck a code with the bias design's starts (doc/notes/coupled_comparator_failures.rst section 6); they cost under 3 s a run; in the lane, with the clocks low the 28 SR latches have no preferred state and the comparator tails float, node sets from the bias design converged at tt alone, and a start that resolves the latches changes the transient's first symbols and needs its own proof run (doc/notes/lane_operating_point.rst); the node sets of rxlane/nodesets.py were not yet applied to ctle_ac's decks
   * - lane_input_drift
     - after the chain's 23 UI of memory the ADC input still drifts by 0.1 to 0.7 mV a PRBS period, so the lane's settling could be cut only from 40 to 36 symbols (doc/notes/lane_transient.rst); the cause is not isolated
   * - pwl_time_digits
     - rxlane/pam4.pwl_text writes breakpoint times to five significant digits, which rounds edges to 10 ps past 100 ns and to 100 ps past 1 us; the drift bench writes its own times to 0.1 fs, the lane decks (about 21 ns) round to 1 ps, and no other bench was checked for decks past 100 ns
   * - model_params_tt
     - model/params/tt.par, on which the logic bench runs, matches a fresh tt characterisation in its VGA gains (row tt_par_vga_gain, 0.00042 dB in the closing CI run of commit 7bf4173) but not in the rest: its outer thresholds lie 2.7 and 2.6 mV nearer zero, it has 21 VGA taps against 28, and its sampling time is 0.64 ps early (model bench at tt, worktree run of commit 731f8fb, on the coupled comparators); its offset sigmas are seven copies of its earlier pooled 6.48 mV, where a fresh characterisation gives each comparator its own (2.87 to 4.86 mV at tt); it carries no threshold drift and predates the 860 fF couplers; it was not regenerated in this revision, because the logic bench's cases are set on the codes and counts that it gives
   * - cpu_table
     - the closing CI run of commit 7bf4173 took 17,453 CPU s for the spec benches and faults, within the plan's budget of 20,500 but not its aim of 14,000, and make test took 2,833 s of wall time on 8 cores (README.md section 3); two groups are over their shares: gain_room, with the level spacing, 3,004 CPU s against 2,500, because its settling could be cut only from 40 to 28 symbols and its 12 UI hold not at all (doc/notes/gain_room_transients.rst), and the circuit and layout faults 1,939 against 1,600; the aim needs the larger proved time step of the plan
   * - ladder_share_thresholds
     - the ladder_share bench's victim, driven by ideal legs through the VGA's output resistance, finds its thresholds with the aggressor stopped nearer zero than k LSB, (victim_threshold_error_max_mv 4.415 at tt, 4.548 at ss and 4.504 at ff on the 860 fF couplers, closing CI run of commit 7bf4173, schematic; 5.505, 7.647 and 3.329 mV on the 215 fF couplers, worktree runs of commits 657aa13 and 235e64a; 12 to 16 mV on the four-device comparators before), nearly the same for the four slices and for k and -k, more than the corners' spread of the coupling ratio a explains; the cause was not isolated. The rows read shifts, differences of two searches on the same victim, not these thresholds
   * - newton_tolerance
     - the drift bench's traffic run did not settle at ngspice's default reltol of 1e-3 (8.019 mV at ss with 5 ps steps against 0.081 and 0.043 mV at 1e-4 and 1e-5 on the cell of commit fc3aa3f, doc/notes/threshold_drift.rst section 7), so it now runs at 1e-4; ladder_share, gain_room, lane2 and the lanes also run the coupled gates at the default tolerance with 5 ps or 2 ps steps, and their figures were not checked at a tighter one; their rows read short-window differences or eyes rather than a slow charge scaled by tau, so the error is expected to be smaller, but that is not shown
.. pending-end
