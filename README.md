# PAM4 receive lane on ASAP7

This is receive IP for the host-facing electrical input of a PAM4
optical-module retimer. One lane takes 8 GBd PAM4 (16 Gb/s) from the pads,
through the module's package and flex, to the latches of a four-way
time-interleaved 3-bit flash ADC at 2 GS/s a slice. It is built on the ASAP7
predictive FinFET kit at 0.7 V (+-5 %) and 0 to 105 C. The design centres on
a digitally controlled AGC, whose VGA has a thermometer-switched
source-degeneration resistor and a nested active-feedback Cherry-Hooper load
shaped toward a Bessel response.

Every block of the data path is hand-written SPICE on transistors, one block a
file in `spice/`. The logic (`rx_logic`), the real-number models and the
OpenROAD flow are not built yet and stand in `signoff/pending`.

## 1. Block diagram

```
 bench (fixed values)                          IP (R and C scale with the corner)
 PAM4 PRBS7, 200 mVppd, 50 ohm legs, 25 ps
   -> 100 nF -> channel ladder -> rx_term -> ctle -> vga ---------> adc: 4 x adc_slice
      coupling   7.0 dB at 4 GHz   50+50 ohm  fixed   switched Rs,    (7 comparators + clk_buf)
                                   150 fF     peak    nested CH load  ^ ref_ladder (shared)
                                                      ^ t1..t15       ^ ck0..ck3, 2 GHz, 50 ohm
                                                                      -> 4 x 7 latch outputs
```

| file | block |
|---|---|
| `spice/rx_term.sp` | 50 ohm a leg to a centre tap held at 0.45 V by a divider, 150 fF pad load |
| `spice/bias.sp` | resistor-referenced tail bias for the CTLE and VGA |
| `spice/ctle.sp` | source-degenerated NMOS pair with split tails, fixed peaking |
| `spice/vga.sp` | switched degeneration, nested active-feedback Cherry-Hooper load, dc offset loop |
| `spice/comparator.sp` | StrongARM with signal and reference pairs and an SR latch |
| `spice/clk_buf.sp` | inverter chain from a bench phase to the seven comparator clocks |
| `spice/ref_ladder.sp` | one resistor ladder for all four slices, taps decoupled |
| `spice/adc_slice.sp`, `spice/adc.sp`, `spice/rx_afe.sp` | parents: a slice, the ADC, the front end |
| `benches/parts/channel_ladder.sp` | package and flex, 2 x 40-section RLGC ladder (bench part, fixed) |

## 2. Results

Every figure below comes from the schematic (ngspice on the SPICE netlists,
no layout is extracted) in the CI run of `signoff run signoff/lane.toml` on
this revision, unless the row says otherwise. Nothing yet comes from the
model, which is not built. The lane runs 40 symbols of settling and compares
128 symbols (256 bits) at 200 mVppd. A run this short proves no low error
rate, and ngspice's devices are silent in transient, so the lane carries no
noise. The VGA code and sampling phase are stated by the lane bench, because
the logic that will find them is not built yet.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| channel loss at 4 GHz | 6.8 to 7.2 dB | 7.01 | 7.01 | 7.01 | channel (printed by `make bench BENCH=channel`; open in sign-off, see below) |
| symbol errors in 128 compared | 0 | 0 | 0 | 0 | lane |
| VGA code, sampling phase | stated | 14, 35 ps | 15, 35 ps | 15, 35 ps | lane |
| worst PAM4 eye at the ADC input | 45 mV at ss (stretch) | 93.1 mV | 94.0 mV | 100.3 mV | lane |
| outer levels at the ADC input | 180 mV aimed | -186.5, 185.5 mV | -196.5, 197.0 mV | -207.9, 205.8 mV | lane |
| energy per data bit | 0.8 pJ/bit at tt | 0.395 | 0.295 | 0.547 | lane |
| VGA gain range, codes 0 to 15 | 14 dB | 15.85 dB | 14.90 dB | 15.92 dB | vga_ac |
| VGA steps | 0.5 to 1.3 dB | 1.055 to 1.058 | 0.971 to 1.002 | 1.043 to 1.081 | vga_ac |
| VGA bandwidth, lowest code | 5 GHz at ss | | 5.41 GHz | | vga_ac |
| VGA group-delay variation, 0.1 to 4 GHz | 8 ps at ss | | 27.3 ps (unmet) | | vga_ac |
| CTLE and VGA offset at the ADC input, 20 seeds | 6 mV sigma (project row) | 2.29 mV | 3.45 mV | 2.04 mV | afe_offset |
| centre-tap settling from discharged coupling | 1000 us (project row) | 760 us | 898 us | 619 us | rx_term |

The eye at the ADC input at the typical corner, from the same run
(`doc/plots/lane_eye_tt.png`, made by `make plots`):

![ADC input eye at tt](doc/plots/lane_eye_tt.png)

Two rows stay open on the pending list. The VGA's group-delay variation is
27.3 ps at ss, because the degeneration zero sits at 4.9 GHz at code 0. The
channel row gives 7.01 dB at every corner, but signoff reports an error on it
because the channel deck draws on no supply, and the locked row has no room
for the reason. The ladder's loss is held to the row by `tests/test_channel.py`
meanwhile. Everything else that is not built yet (the logic, the model, the
ENOB bench, the doubled-wire runs, the flow, the faults and the datasheet) is
listed in `signoff/pending`, which CI prints.

Design failures met so far and their fixes are kept in `doc/notes/`, and the
review of the plan with its cover in `doc/design_review.rst`.

## 3. Tools and commands

The project needs the `signoff` command of the chip machine, with ngspice 45,
the ASAP7 kit under `$PDK_ROOT` and Python 3 with venv. `signoff` is the
project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that every failing item stands on the
pending list. Python packages come from PyPI into `.venv` (numpy, scipy,
scikit-rf, matplotlib and pytest, pinned in `requirements.txt`). Every package
that the project names is served, so no substitute is used.

On a fresh machine, this command sets up the environment and runs the lane at
the typical corner, printing its figures:

```
make setup lane
```

This command sets up the environment from scratch and passes the tests, as CI
does (unit tests, then `signoff run signoff/lane.toml` whole, then the pending
list):

```
bash .ci/run
```

The test command itself is `make test`. A single bench at a single corner
runs with `make bench BENCH=vga_ac CORNER=ss`.

CI on this machine (8 cores) took 872 s wall time for `make test`, with
3998 s of user CPU, in the run behind the results above. The three lane runs
(typical, slow and fast corners) take about 13 CPU minutes each.
