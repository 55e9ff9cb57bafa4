.. ==========================================================================
.. logic.rst : datasheet section of the receive logic rx_logic
.. ==========================================================================

=====================
Receive logic
=====================

1. Design
=========

``rx_logic`` turns the 28 latch outputs of the four ADC slices into a word of
16 Gray-coded symbols at 500 MHz, closes the AGC loop by counting full-scale
codes, and trains the lane. It runs on the 2 GHz ADC clock (``clk_2g_i``,
phase 0 of the bench phases) and on a word clock that it divides from it by
four and drives out (``clk_word_o``). The capture and the word assembly run on
``clk_2g_i``. The AGC, the training sequencer, the PRBS7 checker and the
registers run on ``clk_word_o``. Every output and the register port are timed
against ``clk_word_o`` at its pin.

The word clock is bit 1 of a free-running count of ``clk_2g_i`` and is treated
as a synchronous generated clock. The assembled word crosses into the word
clock domain on the ``clk_2g_i`` edge that lowers ``clk_word_o``, so the word
register has 1 ns of setup and 1 ns of hold against either clock. Nothing
crosses back.

``rst_ni`` is asserted asynchronously and released inside the block by two
flops on the rising edge of ``clk_2g_i``. The word clock is held low in reset
and first rises two ``clk_2g_i`` cycles after that internal release.

2. Ports
========

The ports follow the lowRISC naming rules. Every output is registered.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - port
     - direction
     - width
     - function
   * - ``clk_2g_i``
     - in
     - 1
     - ADC clock, bench phase 0 (ck0), 2 GHz
   * - ``rst_ni``
     - in
     - 1
     - reset, asserted low
   * - ``slice_therm_i``
     - in
     - 28
     - latch outputs, slice s and latch j (threshold k = j - 4) on bit 7 s + j - 1
   * - ``clk_word_o``
     - out
     - 1
     - word clock, ``clk_2g_i`` divided by four
   * - ``vga_therm_o``
     - out
     - 15
     - VGA switch enables, code c sets bits 0 to c - 1
   * - ``word_o``
     - out
     - 32
     - 16 Gray symbols, symbol n in bits 2n + 1 (MSB) and 2n, the first in the low bits
   * - ``word_valid_o``
     - out
     - 1
     - set from the fourth word after reset
   * - ``reg_addr_i``, ``reg_wdata_i``, ``reg_we_i``
     - in
     - 6, 16, 1
     - register port, sampled on the rising edge of ``clk_word_o``
   * - ``reg_rdata_o``
     - out
     - 16
     - data of ``reg_addr_i``, registered, valid one word clock later
   * - ``agc_done_o``
     - out
     - 1
     - AGC holding (training states hold, PRBS and live)
   * - ``agc_fail_o``
     - out
     - 1
     - a training failed, held until a retry has held its code for 2M windows
   * - ``prbs_lock_o``
     - out
     - 1
     - PRBS7 checker locked

3. Registers
============

Time fields count in units of 256 words (512 ns), so that the 1 ms start delay
fits in 16 bits. Counts are full-scale symbols in a window of W words, where
about 8W of the 16W symbols are outer symbols. The counters saturate. An
unmapped address reads 0, and writes to it or to a read-only register are
ignored. The table gives the map.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 58

   * - address
     - name
     - access
     - reset
     - function
   * - 0x00
     - CTRL
     - rw
     - 0
     - bit 0 retrain request, bit 1 probe request, bit 3 clear of the PRBS
       counts, bit 4 clear of the refused-write flag (each a one-word pulse,
       read as 0), bit 2 manual code enable
   * - 0x01
     - MANUAL_CODE
     - rw
     - 8
     - bits 3:0, the code used while CTRL bit 2 is set
   * - 0x02
     - T_START
     - rw
     - 1954
     - start delay after reset and before a retry (1954 units = 1.0004 ms)
   * - 0x03
     - T_SETTLE
     - rw
     - 2
     - wait after every code change before a window is counted
   * - 0x04
     - WINDOW
     - rw
     - 512
     - W, words in a counting window
   * - 0x05
     - TH_LOW
     - rw
     - 123
     - least count of a passing probe of the code below (3 % of 8W), kept
       below TH_LOW_HOLD
   * - 0x06
     - TH_HIGH
     - rw
     - 3973
     - count above which a binary bit is cleared or hold steps down (97 %),
       kept above TH_LOW_HOLD
   * - 0x07
     - TH_LOW_HOLD
     - rw
     - 410
     - count below which hold steps up after M windows (10 %), kept above
       TH_LOW and below TH_HIGH
   * - 0x08
     - TH_FAIL
     - rw
     - 2048
     - count below which code 15 is a failing window (50 %)
   * - 0x09
     - HOLD_M
     - rw
     - 4
     - M, windows in a row needed to leave the held code (0 acts as 1)
   * - 0x0A
     - TO_BINARY
     - rw
     - 32
     - time-out of the binary phase
   * - 0x0B
     - TO_LINEAR
     - rw
     - 64
     - time-out of the linear phase
   * - 0x0C
     - TO_PRBS
     - rw
     - 16
     - time-out of PRBS lock
   * - 0x0D
     - TO_HOLD
     - rw
     - 64
     - time-out of the hold phase of training
   * - 0x10
     - STATUS
     - ro
     - 0x0008
     - bits 3:0 code, 7:4 training state, 8 agc_done, 9 agc_fail,
       10 prbs_lock, 11 probe running, 12 reversing step pending,
       14:13 last step (1 up, 2 down), 15 a threshold write was refused
       (held until CTRL bit 4 or reset)
   * - 0x11
     - BINARY_STEPS
     - ro
     - 0
     - binary windows of the last training
   * - 0x12
     - LINEAR_STEPS
     - ro
     - 0
     - code changes of the last linear phase
   * - 0x13
     - HOLD_CHANGES
     - ro
     - 0
     - held-code changes since hold was entered
   * - 0x14
     - LAST_COUNT
     - ro
     - 0
     - full-scale count of the last window
   * - 0x15
     - PRBS_ERRORS
     - ro
     - 0
     - PRBS7 bit errors since lock or clear
   * - 0x16
     - FAILURES
     - ro
     - 0
     - failed trainings since reset
   * - 0x17
     - HOLD_CODE_MIN
     - ro
     - 8
     - bits 3:0, lowest held code since hold was entered
   * - 0x18
     - HOLD_CODE_MAX
     - ro
     - 8
     - bits 3:0, highest held code since hold was entered
   * - 0x19
     - PRBS_WORDS
     - ro
     - 0
     - words checked since lock or clear, in units of 256 words

TH_LOW, TH_LOW_HOLD and TH_HIGH are checked when written. TH_LOW must stay
below TH_LOW_HOLD and TH_LOW_HOLD below TH_HIGH. A write that would break
that order is refused, so the register keeps its old value, and STATUS bit
15 is set until CTRL bit 4 is written or the block is reset. Thresholds are
therefore changed in an order that keeps them ordered, for example TH_HIGH
first when all three rise. A TH_LOW_HOLD above TH_HIGH would otherwise make
the held code climb at a fixed input.

The binary and linear time-outs are twice the plan's first values (16 and
32), because at the default window and settling time four binary windows
take exactly 16 units, and three linear steps, a final window and four
failing windows take exactly 32. TO_HOLD must grow with HOLD_M, WINDOW and
T_SETTLE, because the hold phase of training lasts at least 2M windows.

4. Capture timing
=================

Slice s decides at bench phase s (125 s ps after the rising edge of
``clk_2g_i``), and its latch outputs are valid from 206.7 ps to 563.7 ps
after that point on the four-device comparators (schematic): their lanes
opened the window at 206.2 ps at the latest (lane_800, ss, closing CI run of
commit f4d7a0a) and closed it at 563.7 ps at the earliest (lane, ff), and
the start keeps an earlier revision's 206.7 ps. The timing constraints of
``rx_logic`` give the slice inputs the same window. On the coupled
comparators the lanes of the closing CI run of commit 7bf4173 open it later at ss: 290.4 ps in the lane
at 200 mVppd, 251.9 ps at 800 mVppd, 270.5 and 239.4 ps in the doubled-wire
lanes, against 178.0 and 224.2 ps at tt and ff, and they close it at
568.9 ps at the earliest (ff). The window is therefore no longer bounded by
the constraints at ss, and the pending list carries it (capture_timing_ss). Slices 0
and 3 are therefore taken on the falling edge of ``clk_2g_i`` and slices 1 and 2 on the rising edge. Slice 0
is retimed on the next rising edge, and a beat register on the rising edge
after it then holds the four symbols of one 500 ps period in sampling order.
The paths from the falling-edge flops to the rising-edge flops are half-cycle
paths of 250 ps. The table gives the capture edge of each slice, counted from
the rising edge of ``clk_2g_i`` at which slice 0 decides.

.. list-table::
   :header-rows: 1
   :widths: 12 28 30 30

   * - slice
     - latch valid (ps)
     - capture edge (ps)
     - retiming
   * - 0
     - 206.7 to 563.7
     - 250, falling
     - rising edge at 500, then the beat register at 1000
   * - 1
     - 331.7 to 688.7
     - 500, rising
     - beat register at 1000
   * - 2
     - 456.7 to 813.7
     - 500, rising
     - beat register at 1000
   * - 3
     - 581.7 to 938.7
     - 750, falling
     - beat register at 1000

Each latch thermometer becomes a code by counting its ones, so a bubble costs
at most one code. The symbol is the Gray code of bits 2:1 of the code (00, 01,
11, 10 from the lowest level), and codes 0 and 7 are counted as full-scale.
Four beats are shifted into a word, the oldest beat in the low bits.

5. AGC sequence
===============

The AGC judges every code by its full-scale count over one window, counted
after T_SETTLE following each code change. Because the count jumps from
almost none to almost all of the outer symbols within one code step, every
rule below is built so that the loop settles on that step and stays there.

1. Start. Training waits T_START after reset with the code at 8.
2. Binary phase. Code 8 is tried first. For bits 3 to 0, the bit is set, a
   window is counted, and the bit is cleared when the count exceeds TH_HIGH.
   The phase always takes four windows.
3. Linear phase. The centre of the window is half of its outer symbols, a
   count of 4W. A count below the centre steps one code up and a count above
   it one code down, so a count below TH_LOW or above TH_HIGH always steps.
   Once a step would undo the previous one, the last two codes bracket the
   centre. The phase ends on the lower code of the pair only when its count
   lies within a third of the upper code's distance from the centre, and on
   the upper code otherwise. The weight follows the outer eye, whose far
   edge closes three times as fast with the level below the outer threshold
   as its near edge does with the level above it. When the chosen code is
   the code before, the phase steps back to it. A tie keeps the upper code,
   so counts of none and all still leave a whole step. A count equal to the centre ends the phase at the code. At code 15
   only a count of at least TH_FAIL ends the phase, and at code 0 only a
   count of at most TH_HIGH, so an input out of range reaches its failure
   without raising agc_done. The last step of the held code is the step that
   reached it, including a step back.
4. Hold. The held code steps up after M windows in a row below TH_LOW_HOLD
   and down after M windows in a row above TH_HIGH, unless that step would
   undo the last step. Such a reversing step is taken only after a probe of
   the neighbouring code, which passes when it counts at least TH_LOW (for a
   step down) or at most TH_HIGH (for a step up). A failed probe returns to
   the held code. Probes run only in the hold phase of training, or in the
   window after a probe request in CTRL while a reversing step is pending
   (STATUS bit 12), so at a fixed input the held code never changes under
   live data. Probe windows are not counted in HOLD_CHANGES,
   HOLD_CODE_MIN or HOLD_CODE_MAX. A probe cut short by a change of training
   state (the move from PRBS to live, a retrain request, the manual enable
   or a time-out) returns to the code it left and counts one change in
   HOLD_CHANGES, because the code left the held value for part of a window.
5. Failure. Code 15 counting below TH_FAIL, or code 0 counting above
   TH_HIGH, for four windows in a row fails the training, as does the
   time-out of the phase. agc_fail is set, FAILURES counts up, and training is
   retried from the binary phase after T_START. agc_fail stays set until a
   retry has held its code for 2M windows, because a retry at code 15 can
   reach hold before its fourth failing window.

A retrain request restarts training at the start delay. While the manual code
is enabled, the code follows MANUAL_CODE, windows are still counted into
LAST_COUNT, and clearing the enable restarts training at the start delay.

6. Training states
==================

STATUS bits 7:4 hold the training state. The table gives each state, its exit
and its time-out.

.. list-table::
   :header-rows: 1
   :widths: 8 12 50 30

   * - state
     - name
     - exit
     - time-out (failure)
   * - 0
     - start
     - T_START elapsed, to binary
     - none
   * - 1
     - binary
     - fourth window, to linear
     - TO_BINARY
   * - 2
     - linear
     - code found, to hold (agc_done set)
     - TO_LINEAR
   * - 3
     - hold
     - 2M windows with no change of the held code, to PRBS
     - TO_HOLD
   * - 4
     - PRBS
     - checker locked, or TO_PRBS elapsed, to live
     - none
   * - 5
     - live
     - none, hold continues without probes
     - none
   * - 6
     - failed
     - T_START elapsed, to binary
     - none
   * - 7
     - manual
     - CTRL bit 2 cleared, to start
     - none

A failure, from any of states 1 to 5, leads to state 6. Live data need not
be PRBS, so a PRBS lock that times out is no failure: the lane goes live on
its held code with ``prbs_lock_o`` low. A retrain request
leads to state 0 and the manual enable to state 7 from any state.

The PRBS7 checker runs in states 4, 5 and 7. It follows x^7 + x^6 + 1 with two
bits a symbol, the first bit as the MSB of the Gray symbol. Unlocked, it
checks every received bit against the received bits six and seven before it,
and it locks after 16 words in a row without an error. Locked, it compares
the words with its own free-running sequence, so one wrong bit counts once.
It drops lock after 8 words in a row with errors.

An all-zero stream also obeys the recurrence, but PRBS7 never holds more
than six zeros in a row. The checker therefore never takes 39 zero bits (a
word and the seven bits before it) as a clean seed, and once locked it
counts an all-zero word as a bad word. With every latch low it never locks,
and a locked checker whose stream goes all zero drops lock.

7. Verification
===============

The Icarus reset test (``tb/tb_reset.sv``, bench ``reset``) holds every input
but the clock unknown through 20 ``clk_2g_i`` cycles of reset, releases
``rst_ni`` 100 ps after a rising edge of ``clk_2g_i`` with known inputs, and
reads every register address over 256 word clocks. It counts the output bits
that are unknown or high-impedance 1 ps after any edge of ``clk_2g_i`` from
the first reset edge on, so through the reset as well as after it, and fails
when no edge in reset was sampled.

The logic bench (``tb/tb_logic.sv``, bench ``logic``) runs ``rx_logic`` inside
the lane model ``rx_lane_model`` with the typical parameter set, 2 mV rms pad
noise, 1 ps rms jitter and fixed-seed offsets. It sees the words, the outputs
and the registers only at the edges of ``clk_word_o``, and writes a start
delay of 4 units (2 us) because the model has no common mode. The sampling
phase is set on the peak of the chain's pulse response at code 8, less the
slices' sampling delay. The cases run in six simulations, two at a time, and
the bench prints one line for each case (1 when any of its checks failed),
the number of failed cases and the number of cases. The table gives its
cases.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - case
     - check
   * - lock_200, lock_800
     - training from reset ends in the live state with four binary steps, at
       most three linear steps, no failure and the VGA thermometer of the code
   * - fail_120
     - agc_fail within the start delay and time-outs, at code 15, with
       agc_done low at every word from the release to the failure, and
       FAILURES rising on the retry with agc_fail held
   * - bracket
     - hold thresholds of 1536 (TH_LOW_HOLD) and 2560 (TH_HIGH) are written,
       because no input puts a pair of codes across the reset values. The
       input at which codes c and c - 1 each count half of the outer symbols
       is found by a seven-step bisection under the manual code, and their
       geometric mean is applied. Code c - 1 must count below TH_LOW_HOLD
       and code c above TH_HIGH, or the case fails with both counts. Training
       must end on c or c - 1 with the last step that reached it, and over 30
       live windows the held code must not change or probe while a reversing
       step stays pending
   * - probe_cut
     - live at the bracket with a reversing step pending, a probe request
       and then a retrain request during the probe must leave the start
       state on the code held before the probe, with one more change in
       HOLD_CHANGES
   * - centring
     - training on the bracket's pair at two inputs. 1 % below the input at
       which code c - 1 counts half of the outer symbols, its distance from
       2048 is well within a third of code c's, and training must hold
       c - 1. A five-step bisection between the bracket and that input then
       finds one where the distance of c - 1 lies between a third and once
       that of c, with 64 counts to spare on each count, or the case fails
       with both counts. There training must hold c, although c - 1 lies
       nearer the centre. At both inputs the held code and its neighbours
       are counted under the manual code and must agree with the weighted
       rule within 64 counts on each count
   * - ramp
     - the PRBS checker must drop lock on a triangle of symbols 0, 1, 2, 3,
       2, 1 (period 6, so that a beat in the wrong word or a swapped slice
       shows) and stay unlocked through it, the triangle must appear in
       order in every word, and on the return of PRBS data the checker must
       lock within 24 words and count no errors over 1024 words after a
       clear
   * - prbs
     - no errors without injection, then exactly one error counted for each
       of three injected symbol errors, lock kept. This case and the ramp
       case run with the source's noise and jitter off, so that the lane's
       own errors do not blur the counts
   * - prbs_zero
     - with every latch held low under the manual code the checker never
       locks over 1024 words, and once locked on PRBS data it drops lock when
       every latch goes low and stays unlocked over 1024 words
   * - reset_mid
     - reset during the binary phase restores every reset value, and training
       then completes
   * - registers, manual
     - reset values, write and read of every writable field, read-only and
       unmapped addresses, the request bits, ordered threshold writes, each
       way of breaking the order refused with STATUS bit 15 set and cleared,
       and the VGA code following the manual code
   * - probe, retrain
     - an input step of 2.5 dB against the last step leaves the code held
       with a reversing step pending until a probe request, which moves it,
       and a retrain request retrains to the same code within one
