.. ============================================================================
.. lane_800.rst : the lane at 800 mVppd on the model's code and phase
.. ============================================================================

Lane at 800 mVppd
=================

1. Runs
-------

The ``lane_800`` bench runs the transistor lane at 800 mVppd on the code and
phase that the model finds for 800 mVppd. The model trains at 800 mVppd, and
the sampling instant is placed on the model's eye at the trained code where
the worst of the three eyes is tallest with at least 25 ps of timing margin
either side (``measure.sampling_instant``). CI runs it at ss alone, and
``make lane800`` records tt and ff. All figures below are from the schematic,
except those marked as the model's.

The three runs are ``signoff sim signoff/lane.toml lane_800 --corner C -j 1``
with ``-D lane800_corners=C`` at tt and ff. The ss run used the lane bench of
commit 04569fb with the ``lane_800`` entry and rows that commit 3b84f85 holds
unchanged. The tt run used commit 3b84f85, and the ff run commit 8c61573,
whose lane bench is the same. The table gives what each run printed.

=========================================  ========  ========  ========
figure                                     ss        tt        ff
=========================================  ========  ========  ========
VGA code from training                     3         1         3
bench phase (model steps of 6.25 ps)       7         3         7
symbol errors in 128                       0         0         0
eye at the best phase (mV)                 68.48     90.88     106.92
eye where the slices sample (mV)           33.89     66.52     106.87
early timing margin (ps)                   11.02     17.93     59.49
late timing margin (ps)                    44.43     64.85     37.10
model eye at the best phase (mV)           77.53     82.89     99.75
model eye at the chosen instant (mV)       77.35     71.07     97.61
model early timing margin (ps)             27.94     28.73     64.34
model late timing margin (ps)              33.98     58.76     34.76
energy (pJ/bit)                            0.3237    0.4286    0.5894
wall time (min:s)                          20:52     22:37     25:24
user CPU (s)                               1413      1509      1724
=========================================  ========  ========  ========

Rows prbs_800 and prbs_800_count are met at every corner. The stretch rows
eye_sampling_800 (45 mV) and margin_early_800 (25 ps) are not met at ss, and
the early margin is also below 25 ps at tt. The wall and CPU times were taken
while other simulations shared the machine.

2. Failure
----------

At ss and tt the slices sample close to the early edge of the transistors'
eye. At ss the eye where they sample is half the best-phase eye, with 11.02 ps
of early margin. The transistors would give 66.92 mV with 29.77 ps and
25.68 ps of margin at 10 steps. At tt they would give 90.11 mV with 30.42 ps
and 52.35 ps at 5 steps. These figures come from ``measure.sampling_instant``
and ``measure.eye_at_instants`` applied afterwards to each run's own ADC
input, on the model's step grid.

The tt phase of 3 steps is the one at which free-running PRBS on the tt model
decoded with errors, as the pending list records. The transistor lane
compares 128 symbols, so its clean decode there does not clear that hazard.

3. Cause
--------

The model's eye leads the transistors' at the low codes that 800 mVppd
trains to. On the same instants, the model's early edge lies 16.9 ps before
the transistors' at ss (code 3) and 10.8 ps before at tt (code 1), but 4.9 ps
at ff (code 3). At 200 mVppd at tt (code 12, the ``lane`` run of commit
04569fb) the two early margins differ by 0.4 ps. The model therefore places the
instant correctly on its own eye, and the eye is late on transistors. The
VGA's lowest codes carry its largest group-delay variation and up to 3.3 dB
of peaking at 4 GHz, which would delay the transistors' eye. That link was
not tested.

4. Fix
------

None yet. The bench takes its phase from the model by design, so the fix is
a model whose delay at the low codes follows the transistors, within a step
at each corner. That is work on the model and its characterisation, not on
the lane bench. ``lane_800`` prints the model's margins beside the
transistors', so the gap is visible in every run.

5. Runs on the enlarged comparators
-----------------------------------

The runs above predate the enlarged comparators of the ADC note
(``doc/notes/adc_comparator.rst`` section 4). The ss column below is the
``lane_800`` run of the closing CI run, on those
comparators (schematic, CPU shared with the rest of the run).

=========================================  ========
figure                                     ss
=========================================  ========
VGA code from training                     3
bench phase (model steps of 6.25 ps)       8
symbol errors in 128                       0
eye at the best phase (mV)                 70.17
eye where the slices sample (mV)           39.03
early timing margin (ps)                   12.54
late timing margin (ps)                    42.66
model eye at the best phase (mV)           77.85
model eye at the chosen instant (mV)       77.17
model early timing margin (ps)             30.01
model late timing margin (ps)              31.86
energy (pJ/bit)                            0.3451
user CPU (s)                               1481
=========================================  ========

The failure of section 2 stands: the model's early margin is 30.01 ps and
the transistors' 12.54 ps at the same instant. The tt and ff runs of
``make lane800`` in section 1 were not repeated on the enlarged comparators,
so their columns there are the first cut's.

6. One bench for both levels
----------------------------

The 800 mVppd deck is no longer a bench of its own. The ``lane`` bench runs
it as a second worker beside the 200 mVppd deck at the corners that
``LANE_800_CORNERS`` names, which ``signoff/lane.toml`` sets from
``lane800_corners`` (ss in CI). Both decks use one characterisation and one
model build, and each level trains the model and places its own sampling
instant as before. The 800 mVppd figures carry ``_800`` ahead of their unit
(``symbol_errors_800``, ``eye_sampling_800_mv``), and the deck's files are in
``lane_800`` beside ``lane`` in the run's folder. ``make lane800`` runs the
``lane`` bench at tt and then at ff with ``lane800_corners`` set to that
corner, so each of its runs also gives the 200 mVppd figures of that corner.
