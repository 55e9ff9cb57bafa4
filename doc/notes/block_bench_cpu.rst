.. ============================================================================
.. block_bench_cpu.rst : CPU of the ADC and front-end block benches
.. ============================================================================

CPU of the ADC and block benches
================================

1. Where the CPU goes
---------------------

Three block benches carry most of the CPU of their group. adc_enob runs ten
mismatch draws of the slice, each a coherent tone of 128 samples and a
threshold search of held-level trials. The comparator bench runs one slice
on held levels for its timing and currents, then a threshold search behind
the VGA at codes 0 and 15. afe_offset takes a gain table of the VGA over its
16 codes and then the offset at the ADC input of 20 draws, each also with
the draws of one cell at a time.

The figures below come from worktree runs of commit 5e46d1e at tt
(schematic, ``signoff sim signoff/lane.toml BENCH --corner tt``) with two
workers (``ADC_ENOB_WORKERS=2``, and afe_offset's WORKERS set to 2 for the
run alone). Other simulations shared the machine, and each bench took 2.7 to
3.2 times less CPU than in the closing CI run, where eight cores were busy.
The shares are what matters here.

.. table:: CPU of the runs of commit 5e46d1e at tt

   ==========  ==========================================  ==========
   bench       part                                        CPU (s)
   ==========  ==========================================  ==========
   adc_enob    ten tone decks of 129 samples               402.3
   adc_enob    thirty threshold decks, 3 a draw            120.6
   adc_enob    whole bench                                 525.7
   comparator  held-level slice deck, 27 samples           about 31
   comparator  threshold search, 9 decks at each code      about 64
   comparator  whole bench                                 94.7
   afe_offset  gain table, 16 ac analyses                  about 16
   afe_offset  80 offset operating points, 20 draws        about 96
   afe_offset  whole bench                                 117.0
   ==========  ==========================================  ==========

Every operating point of the comparator bench and of afe_offset fell back to
gmin stepping (one "Starting dynamic gmin stepping" note a deck, 19 in the
comparator bench and 97 in afe_offset). The ENOB bench's 40 draw decks converged first time on their reset node sets, and
only its chain deck, which the characteriser's ``measure_chain`` supplies,
fell back, once for each of its three analyses (about 1 s in all).

2. Cuts
-------

.. table:: What each bench no longer runs in CI

   ==========  ===========================================================
   bench       cut
   ==========  ===========================================================
   comparator  the held-level slice deck (timing, decision and code
               errors, currents), which no row reads, runs only with
               ``COMPARATOR_TIMING=1``, as ``make slice-timing``
   comparator  each threshold deck starts its first trial 500 ps sooner;
               the circuit held its operating point through those 500 ps
   comparator  each code's operating point is solved once and every trial
               deck of the code starts from its node voltages, so 7 of the
               9 fallbacks of a code go
   afe_offset  each cell's share of the offset, which no row reads, runs
               only with ``AFE_OFFSET_SHARES=1``, as ``make afe-shares``
   afe_offset  each draw starts from the node voltages of the nominal
               operating point, so the 20 draws converge first time
   ==========  ===========================================================

The threshold search of the comparator bench is ``rxlane.thresholds``, which
the characteriser also calls at code 8, so the characteriser's threshold decks
get the earlier start and the node sets as well. Called alone at code 8 at tt
(schematic, the cells and header of the runs below), the search of commit
228e37e placed the seven thresholds within 0.06 uV of those of commit 5e46d1e
(-181.50546 to 181.92897 mV), and every bracket within 0.1 uV of its width.

3. Proof at tt
--------------

Each cut was run at tt against the run of commit 5e46d1e. Neither ss nor ff
was run for either bench, so the agreement at those corners is expected from
the nature of the cuts and has not been shown. At ss and ff only single decks
of commit 228e37e were run, to see that a start from node sets converges
there: afe_offset's nominal deck at code 10 and its draw 1, and the threshold
search's operating point and first sweep at code 0. The draw and the sweep
converged first time and passed the log check.

.. table:: comparator at tt, threshold errors in mV, schematic

   ===========  =============  ==============  ==============
   threshold    5e46d1e        481d774         228e37e
   ===========  =============  ==============  ==============
   km3 code 0   -3.02          -3.02           -3.02
   km2 code 0   -1.14          -1.14           -1.14
   km1 code 0   -0.77          -0.77           -0.77
   k0 code 0    -0.39          -0.39           -0.39
   kp1 code 0   0.00           0.00            0.00
   kp2 code 0   0.47           0.47            0.47
   kp3 code 0   1.65           1.65            1.65
   km3 code 15  -1.67          -1.67           -1.67
   km2 code 15  -0.73          -0.73           -0.73
   km1 code 15  -0.66          -0.66           -0.66
   k0 code 15   -0.25          -0.25           -0.25
   kp1 code 15  0.16           0.16            0.16
   kp2 code 15  0.71           0.71            0.71
   kp3 code 15  1.41           1.41            1.41
   largest      3.02           3.02            3.02
   CPU (s)      94.7           61.5            59.5
   ===========  =============  ==============  ==============

The run of 481d774 has the held-level deck left out and the earlier start,
and that of 228e37e adds the node sets. Every figure agrees with the first
run, and adc_thresholds at tt is the closing run's 3.02 mV. The earlier start
cut a round deck from 1129 to 1029 time points.

.. table:: afe_offset at tt, schematic

   ======================  =========  =========
   figure                  5e46d1e    14c48b0
   ======================  =========  =========
   vga_code                10         10
   vga_gain_db             6.914      6.914
   afe_offset_nominal_mv   0.000      0.000
   afe_offset_sigma_mv     1.733      1.733
   afe_offset_max_mv       4.511      4.512
   draws                   20         20
   CPU (s)                 117.0      21.9
   ======================  =========  =========

The row afe_offset is the closing run's 1.733 mV. The draws' offsets moved by
0.01 to 6.9 uV, because the operating point converges to within ngspice's
tolerance from either start. afe_offset_max_mv, which no row reads, moved by
one unit of its last digit, since draw 8's offset went from -4.51149 to
-4.51158 mV.

Scaled by these runs, the group of comparator, afe_offset, ctle_ac, rx_term
and channel comes to about 800 CPU s over three corners in the closing run's
terms (953 x 59.5 / 94.7 and 1018 x 21.9 / 117.0, with 15 s for ctle_ac and
rx_term). This is an estimate from one corner, not a CI run.

4. Runs outside CI
------------------

``make slice-timing CORNER=tt`` and ``make afe-shares CORNER=tt`` were run
on commit 481d774 and printed the figures below, which are those of the
run of commit 5e46d1e. Both runs passed. ss and ff were not run.

.. table:: Records at tt, schematic

   =========================  ==========
   figure                     tt
   =========================  ==========
   clk_to_q_small_ps          145.58
   clk_to_q_large_ps          96.14
   clk_to_q_small_edges       8
   decision_errors            4
   slice_code_errors          0
   comparator_current_ua      74.41
   clk_buf_current_ua         43.15
   ladder_current_ua          400.50
   afe_offset_ctle_sigma_mv   0.195
   afe_offset_vga_sigma_mv    1.649
   afe_offset_bias_sigma_mv   0.000
   CPU (s), slice-timing      92.8
   CPU (s), afe-shares        31.7
   =========================  ==========

The four decision errors come from the 300 ohm source at +-5 mV, which the
bench's comment already sets apart from any threshold figure.

5. adc_enob
-----------

Nothing was cut. The tone decks take 77 % of the bench and the threshold
decks 23 %, and neither can be shortened with its figures kept to their
printed resolution.

The tone deck of draw 1 was rerun alone in four forms. It took 35.6 s, the
same with ngspice's KLU solver (35.3 s) and with only the written vectors
saved (35.8 s). With a largest step of 10 ps rather than 5 ps it took 21.8 s,
but sample 117 of 129 changed its code, since comparator k0 decided 0 where it
had decided 1. That sample lies on the tone's steepest part, where the input
moves by about 1.2 mV a picosecond, so the decision follows the step. A
larger step needs the proof against 1 ps at every corner that the plan names
as the next lever.

The threshold decks of a draw (9.9 to 15.1 s) are a coarse deck and two
proof rounds, and in every draw the second round rechecked the estimates that
the first one had corrected. A cheaper search changes the trials that come
before each decision, and the previous trial's kickback moves a threshold by
up to about 1 mV, which shows in the sigmas printed to 0.01 mV. The search
was therefore left as it is.

6. Threshold search from zero
-----------------------------

The threshold decks still start from zero differential but then step from
one trial's level to the next, after a warm-up trial at -3.75 LSB. Stepping
from zero for every trial would change each decision's previous trial and so
the figures above, so it was left for the coupled comparators.
