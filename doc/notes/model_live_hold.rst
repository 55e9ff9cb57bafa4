.. ============================================================================
.. model_live_hold.rst : model cases in the live hold, lock count, tt gains
.. ============================================================================

Model cases in the live hold, the hold's error count and the tt gains
=====================================================================

1. Design
---------

Every acquisition of the model bench now runs past the training hold into the
live state. The training hold leaves only after eight quiet windows of 512
words, and before this change a case stopped 2,560 words after agc_done,
inside it, so no case reached the live state or checked PRBS lock. A case now
stops 2,560 words (five windows, one more than the four that a step in hold
needs) after its status first reads the live state. It passes only with a
clean acquisition, the live hold reached, PRBS locked at the end and the
checker's count agreeing with the testbench's (section 2). A case that fails
any of these counts as an in-range input that failed, in row
``agc_in_range``.

``tb_agc`` reads the status register about every six words. Once training has
left the hold (the PRBS and live states), it counts each change of the code
between two reads, except where either read shows ``probe_active``, since a
probe moves the code out and back under that flag. The sum over all
acquisitions is ``agc_hold_changes``, and the project row of that name holds
it at zero at every corner. At a fixed input the held code never changes, and
``agc_hold`` allows one code of span, so a hunt between two codes would pass
that row alone. ``hold_code_changes``, the register's count from the training
hold on, is still printed.

On the unit chain of the tests, a slow 6 dB drift takes the live code down
three steps, and a probe requested later (``+probe_word``) tries the code
above and returns. The count gives 3, where the probe's two moves would make
it 5.

The 0.1 dB sweep from 300 mVppd now takes as many steps as the largest step
between adjacent codes of the corner's gain table needs, rounded up. The
bench prints the sweep's length (``agc_sweep_db``) and that step
(``agc_code_step_max_db``).

2. Error count of the hold
--------------------------

``rx_prbs_chk`` clears its error and word counts whenever it locks, while the
testbench counts bits from the first lock. The testbench now counts the rising
edges of ``prbs_lock`` and reads the checker's word count (register
``PRBS_WORDS``, in units of 256 words) at the end. A hold or acquisition
passes only if the lock rose once and the testbench's locked words exceed the
checker's by less than 256 plus 64 words (the unit and the closing register
reads). A hold run that fails this holds nothing (``agc_hold_words`` of 0)
and counts in ``agc_in_range``. The bench prints each draw's lock rises as
``hold_lock_rises_draw_N``.

On the unit chain of the tests, ten bad words after lock drop the lock after
eight and the checker relocks with its counts cleared. It then reports no
error at all, its word count trails the testbench's by more than 1,000
words, the lock rose twice, and the check fails the run.

3. Gains against the committed tt parameters
--------------------------------------------

The logic bench runs on ``model/params/tt.par``. At tt the model bench prints
the largest difference of a code's gain between its own characterisation and
that file (``tt_par_gain_difference_db``). Project row ``tt_par_vga_gain``
holds it to 0.1 dB at tt, under a tenth of the smallest step between codes.
The planted fault ``vga_feedback_decimal`` (Rsf typed as 52.7 kohm) is aimed
at this row, so it reruns the model at tt alone instead of at three corners.

The bench also prints the change of the outer threshold from the committed
file (``tt_par_outer_threshold_difference_db``), which gates nothing. It reads
0.095 dB at tt in the run of this change: the committed outer thresholds lie
1.8 and 2.2 mV nearer zero than the fresh ones, and the file holds 21 VGA taps
a code against 25 and a sampling time 1.8 ps away, while its gains agree to
0.0001 dB.

4. Runs
-------

Each run is ``signoff sim signoff/lane.toml model --corner C`` on the
schematic, one corner at a time, with two workers, while other benches shared
the machine. Every figure is from the model, with parameters characterised at
that corner. The table lists the runs.

=======  ======  =======================================  =============  ========
run      corner  source                                   bench CPU (s)  wall (s)
=======  ======  =======================================  =============  ========
base     tt      commit 5e46d1e, before this change       454.9          325.2
tt       tt      commit 2b4bb63                           500.8          289.3
ss       ss      commit 2b4bb63                           437.3          248.2
ff       ff      commit 2b4bb63                           535.1          348.3
fault    tt      2b4bb63 with vga_feedback_decimal        498.5          288.9
tt2      tt      commit eebb616                           499.2          281.4
=======  ======  =======================================  =============  ========

Commit eebb616 adds only the probe request of the tests to ``tb_agc``, which
the bench leaves unused, and run tt2 printed the figures of run tt unchanged
but for its CPU and wall times.

The table gives the figures of the runs of this change.

=================================  ========  ========  ========  ==========
figure                             tt        ss        ff        fault (tt)
=================================  ========  ========  ========  ==========
agc_hold_changes                   0         0         0         0
agc_false_fails                    0         0         0         3
agc_live_words_min                 2592      2592      2592      0
hold lock rises, three draws       1, 1, 1   1, 1, 1   1, 1, 1   1, 1, 1
agc_code_step_max_db               1.204     1.138     1.193     1.198
agc_sweep_db                       1.3       1.2       1.2       1.2
acquisition_runs                   60        57        57        57
tt_par_gain_difference_db          0.00007                       4.12768
model_cpu_characterise_s           201.0     145.1     250.7     207.5
model_cpu_build_s                  21.6      22.2      27.7      25.1
model_cpu_cases_s                  270.6     265.0     251.1     259.4
model_cpu_dumps_s                  6.6       4.2       5.1       5.6
=================================  ========  ========  ========  ==========

Every locked AGC row held at the three corners as before, and
``agc_centring`` is missed as before (11.22 % at tt, 10.53 % at ss and
12.23 % at ff). The hold at ff made 11 bit errors over the three draws, as in
the closing CI run, and each draw's lock rose once, so the count covers the
whole hold. In the fault's run, row ``tt_par_vga_gain`` failed at 4.128 dB,
and ``agc_in_range`` failed too, since the three 800 mVppd acquisitions
flagged a failure at code 0.

The cases (acquisitions, failures and holds) now take 251 to 271 CPU s a
corner, about half of the bench. An acquisition costs about 1.3 CPU s more
than before, since the Verilator model runs at about 0.2 ms a word and a case
now holds about 6,600 words more (the training hold's eight quiet windows and
the live hold). The sweep at tt grew from 12 to 14 inputs. The bench took
454.9 CPU s at tt before the change and 500.8 after it, and 1,473 CPU s over
the three corners of this change, against the plan's 2,000. The planted fault
now reruns one corner (498.5 CPU s) where it reran three.

A profile of one acquisition (Linux perf) puts about half of the model's time
in the one function into which Verilator folds the step-clock blocks, where
the 355-tap channel filter runs at every 6.25 ps step. A shorter channel
response or a filter run per symbol would be the next lever on the cases'
cost. Neither was tried here.
