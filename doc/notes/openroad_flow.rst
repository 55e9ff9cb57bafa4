.. ============================================================================
.. openroad_flow.rst : word clock tree and slice decode in the rx_logic flow
.. ============================================================================

OpenROAD Flow of rx_logic
=========================

The logic runs through the stock OpenROAD-flow-scripts on ASAP7 with
``flow/config.mk``, ``flow/rx_logic.sdc`` and three hooks in ``flow/``. The
``flow`` bench runs it and times the routed design in OpenSTA at the slow and
the fast Liberty corner, one corner at a time. Five failures were met on the
way to a first routed run with positive slack. The figures below come from
the flow runs made while each failure was found, timed in OpenROAD on the
flow's own placed or routed databases, not from the closing run, whose rows
are in the datasheet, section 6.1.

1. Word clock inverter cloned
-----------------------------

The divider register has only an inverted output on ASAP7, so synthesis puts
an inverter between it and every clk_word clock pin, and ``clk_word`` was
defined on that inverter. Before building the tree, ``repair_clock_inverters``
cloned the inverter once for each of the 565 registers. The clock then reached
one register, and the timer stopped in the SDC with the divider driving 567
cells.

2. Word clock spread into logic and the tree skipped
----------------------------------------------------

The same inverter also drives the divider's next state and the beat decode
in ``rx_capture``, and the ``clk_word_o`` port buffer. The clock spread
through the decode as a clock, so the flow marked 66 decode nets as clock
nets, never buffered them (one half adder drove 65 loads in 594 ps), and the
tree builder built a tree on a decode net. The tree builder also skipped the
``clk_word`` net with CTS-0105 because the port buffer sits on it.

The fix is a buffer, ``clk_word_root``, put in front of the registers' clock
pins right after synthesis (``post_synth.tcl``). The SDC takes it as the
source of ``clk_word``, so the decode stays data. Before the tree is built
(``pre_cts.tcl``), the port buffer moves onto the tree net, both buffers are
marked as netlist cells so that CTS-0105 does not skip the net, and the tree
builder is given both roots by name. The forwarded clock at ``clk_word_o`` is
a second generated clock on the port, and the word clock's ports are timed
against it.

3. Hold buffers on the clock crossing
-------------------------------------

The clk_word tree starts after the divider, so at the slow corner it lags the
clk_2g registers by about 450 ps. Timed as a one-cycle crossing, the word
handover from clk_2g to clk_word needed 360 ps of hold delay on each bit, and
repair stopped at its buffer limit (RSZ-0060) after 1,180 buffers. The RTL
hands the word over on the clk_2g edge that lowers clk_word, so the SDC gives
the crossing a multicycle of two clk_2g cycles for setup (1 ns, exact) and
a hold check 500 ps wide (the design has 1 ns). OpenSTA's ``write_sdc`` drops
``-start`` from the hold multicycle in the flow's own stage SDCs, so the
stages after the tree time that hold more loosely. The bench reads the
committed SDC, which keeps it.

4. Slice decode over one clk_2g cycle
-------------------------------------

At the slow corner the beat decode in ``rx_capture`` took 760 ps from
``beat_q`` to ``full_q`` against 450 ps available. The kit's full-adder cells
that Yosys maps the ones counts to were the larger part, so ABC now maps the
adders itself (``ADDER_MAP_FILE`` empty), which brought the worst path to
110 ps over. The full-scale flags were then taken from the all-zero and
all-one patterns instead of the ones count, which is the same function
because a count of 0 or 7 of seven bits has one pattern each.

5. Forwarded clock in the flow's repair
---------------------------------------

The flow holds both Liberty corners in one session, and there the latency of
``clk_word_out``, the generated clock on the ``clk_word_o`` port, took the
slow corner's value at the fast one too (409 ps against 154 ps for
``clk_word`` itself). Hold repair then chased 285 false misses on the word
clock's ports and stopped at its buffer limit after 1,247 buffers. In the
flow's session after the tree (``post_cts.tcl`` sets ``::corners_mixed``) the
SDC times those ports against ``clk_word`` as it leaves ``clk_word_root``,
a little ahead of the pin. The bench loads one corner at a time and times
them against ``clk_word_out`` at the pin.

6. Latch window past the fast lane, and a flow stopped by its time-out
----------------------------------------------------------------------

The constraints closed each slice's latch window at 566.1 ps after its
sampling edge, from the transistor lanes of an earlier revision. With the
enlarged comparators, the tt, ss and ff lanes of the CI run of commit
3e7e83c change their latch outputs from 563.7 ps (lane, ff), so the fast hold
check was 2.4 ps optimistic. The lanes of the closing CI run gave the same
window. The window now closes at 563.7 ps; its start
stays at 206.7 ps, later than the 206.2 ps of the latest lane (lane_800, ss).

In the run of commit 3e7e83c the flow bench reached its finish stage only after
29 minutes, beside the lanes, the ENOB draws and the model's hold draws, and
signoff stopped it at its 30-minute time-out before it printed its timing,
so none of the flow's rows had a value. The flow takes about 7 minutes alone
on 8 threads; its time-out is now 60 minutes, as the lanes' are.

7. Cost of the flow in CI
-------------------------

The flow bench took 3,314 CPU s in the closing CI run (commit f4d7a0a), on
8 threads beside the rest of the run, and its planted fault took 2,977 more.
OpenROAD is linked against GNU libgomp, and this build sets no OpenMP wait
policy of its own, so after each parallel region its idle workers spin for a
while before they sleep, and on 8 threads they competed with the run's
simulations for the cores. ``flow/run.sh`` now fixes the
flow at two threads and exports ``OMP_WAIT_POLICY=PASSIVE``, which libgomp
reads. Two threads suit CI, where the single-thread simulations keep most
cores busy, and a fixed count keeps the flow's CPU the same on any machine.
Most stages run on one thread anyway, and global and detailed routing, the
costly ones, used 1.3 and 1.6 cores on average.

The bench now stops at the final report, which writes the routed database
and its parasitics. The GDS merge is left to ``make gds``, which streams it
into a flow run's folder for the layout plot (``make plots`` runs it first).

The table compares the closing CI run with a worktree run of this change
(``signoff sim signoff/lane.toml flow``, flow script of commit 2d5cace, on a
machine shared with other runs). The figures are the same to the last
printed digit. The share of the saving due to the threads and to the wait
policy was not separated, since no run was made with one change alone. A second pass of the same flow in the same folder gave a
routed database with the same checksum as the first.

.. list-table:: Flow bench before and after
   :header-rows: 1

   * - figure
     - closing CI run, 8 threads
     - this change, 2 threads
   * - route_violations
     - 0
     - 0
   * - setup_slack_slow_ns
     - 0.008591
     - 0.008591
   * - hold_slack_slow_ns
     - 0.028672
     - 0.028672
   * - setup_slack_fast_ns
     - 0.058476
     - 0.058476
   * - hold_slack_fast_ns
     - 0.021527
     - 0.021527
   * - derate_pct
     - 5
     - 5
   * - bench_cpu_s
     - 3,314
     - 1,043

One thread was tried as well, in scratch copies of commit 059aa42 with the
thread count set to one. The clean run gave the same figures and took
971 CPU s, with 965 s of wall time in the flow, against 1,043 CPU s and
761 s on two threads, and the planted fault below took 978 CPU s. Two
threads were kept, because the 7 % of CPU that they cost saves a fifth of
the flow's wall time.

The planted fault ``slice3_rising_edge``, applied to a copy of commit
2d5cace, still fails flow_setup_slow. Its run of the flow bench gave a slow
setup slack of -0.2883 ns and a fast one of -0.3081 ns, with no routing
violation and both hold slacks met, and took 1,080 CPU s against 2,977 in the
closing CI run. The one-thread copy gave the same slacks.
