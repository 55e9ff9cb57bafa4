.. ============================================================================
.. lane_transient.rst : length of the lane's transient and its proof run
.. ============================================================================

Lane transient length
=====================

1. Design
---------

The lane bench sends PRBS7 from an idle source, lets the lane settle for
``SETTLE`` symbols, and compares 128 received symbols with the sent ones at
the latency, from 0 to 8 symbols, that matches best. The transient used to
carry 40 settling symbols and 12 spare ones after the compared ones, 180 in
all. It now carries 36 and 4, 168 in all, and the 800 mVppd deck runs beside
the 200 mVppd one on the same characterisation and model build
(``lane_800.rst`` section 6).

The latency search compares received symbol n with sent symbol n minus the
latency, so it reaches back into the sent pattern and needs no symbol after
the compared ones. What does need one is the late edge of the last compared
symbol's eye, which is its transition into the next symbol. Four spare
symbols cover that at every latency and keep the pattern a whole number of
clock periods. The model's eye dump now runs 8 symbols past the pattern,
where the latency search on the model's eye samples.

2. Drift after the chain's memory
---------------------------------

The chain forgets the idle source within about 23 UI, but the ADC input is
not yet periodic then. PRBS7 repeats every 127 symbols, so a sample and the
sample one period later share their whole history. On the 40-symbol ``lane``
run at ss of commit 5e46d1e (schematic), the later sample at the best phase
lies 0.11 to 0.48 mV above the earlier one for sent symbols 36 to 49. On the
``lane_800`` run it lies -0.11 to 0.69 mV from it for symbols 36 to 48. At
200 mVppd the difference falls from 1.9 mV at symbol 3 to about 0.3 mV by
symbol 30 and then stays there, so a slow part of the lane is still moving
over the whole run. Its cause was not
isolated.

The 128 compared symbols are one PRBS7 period and one more, so every window
holds the same symbols, but the drift makes the eyes depend on where the
window sits. The figures of that run were recomputed in Python from its own
waveform and model dump for every settling from 20 to 40 symbols. From 36 to
40 every eye, margin, model figure, latency and error count equals the
40-symbol figure. From 35 down the worst eye falls from 85.49 to 85.15 mV at
200 mVppd for some windows, the eye where the slices sample moves by up to
0.30 mV, and at 800 mVppd the worst eye reads 70.01 mV against 70.17 mV.
Settling therefore stays at 36, which the drift rather than the chain's
memory sets.

3. Proof run
------------

The long runs are the ``lane`` and ``lane_800`` benches of commit 5e46d1e at
ss, run side by side from an export of that commit whose characteriser was
lowered to one worker for the machine's share. The short
run is the ``lane`` bench of commit cd986f2 at ss, which runs both decks on
one characterisation. All three are
``signoff sim signoff/lane.toml BENCH --corner ss`` on the schematic. The
table gives the figures that differ from the 40-symbol runs in any digit,
and the rows' figures, with the CPU seconds of each bench.

=============================  =========  =========  =========  =========
figure                         200 long   200 short  800 long   800 short
=============================  =========  =========  =========  =========
VGA code, bench phase (ps)     13, 56.25  13, 56.25  3, 50.00   3, 50.00
latency (symbols)              2          2          2          2
symbol errors in 128           0          0          0          0
eye at the best phase (mV)     85.49      85.49      70.17      70.17
eye where the slices sample    84.51      84.51      39.03      39.03
early timing margin (ps)       26.16      26.16      12.54      12.54
late timing margin (ps)        34.23      34.23      42.66      42.66
model eye error (%)            0.35       0.35       10.94      10.94
energy (pJ/bit)                0.3466     0.3466     0.3451     0.3451
level 1 mean (mV)              -61.93     -61.86     -66.52     -66.68
level 3 mean (mV)              181.50     181.52     179.16     178.96
capture setup (ps)             111.5      105.6      95.4       95.4
total power (mW)               5.545      5.545      5.521      5.522
bench CPU (s)                  550.4      893.3      556.3      (one run)
=============================  =========  =========  =========  =========

Every row's figure is the same to its last printed digit, and both decks
decode all 128 symbols at the same latency, so the symbol decisions are the
same. Every other eye and model figure is also unchanged. The four level
means move by up to 0.20 mV, because each window counts a different symbol
twice. The capture setup at 200 mVppd moves from 111.5 to 105.6 ps, because
the shorter window holds a latch change that ends 5.9 ps later after its
phase in the slice that sets it. The latch window's latest opening
(203.8 ps) and earliest close (607.8 ps) are unchanged. The two 40-symbol benches took
1106.7 CPU s together against 893.3 s for the one bench that runs both
levels, while other work shared the machine.

The ``lane`` bench of commit cd986f2 at tt (one level, 554.9 CPU s) gave code
12 at a phase of 31.25 ps, 0 errors in 128, 87.79 mV at the best phase,
78.85 mV where the slices sample, 30.56 ps and 55.66 ps of early and late
margin and 0.4549 pJ/bit. These are the figures that the README records for
``make setup lane`` at tt on commit c4ff575, whose lane bench settled for 40
symbols on the same circuits, characteriser and model. The same bench at ff
(586.8 CPU s) gave code 14, 0 errors in 128, 108.89 mV where the slices
sample, 58.83 ps and 38.39 ps of margin, a model eye error of 3.89 % and a
latch window closing at 563.7 ps. These equal the ff figures of the closing
CI run of commit f4d7a0a, which settled for 40 symbols. The three corners of
the ``lane`` bench took 2035 CPU s in all with both decks at ss, each run
alone on its corner while other work shared the machine.
