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
| `benches/parts/channel.sp` | package and flex, 2 x 40-section RLGC ladder (bench part, fixed) |

## 2. Results

RESULTS_TABLE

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

CI_TIME
