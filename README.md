# sempolyphaselo: I/Q down-conversion mixer with RC polyphase LO generation

sempolyphaselo is the quadrature LO generator and passive I/Q mixer of a 2.4 GHz
low-IF receiver for a duty-cycled short-range radio, on IHP SG13G2 sg13_lv
devices at 1.08 to 1.32 V and -40 to 85 C. A degenerated NMOS pair buffers the
LO into a second-order RC polyphase filter with staggered poles (rsil and
cap_cmim), four current-biased limiting drivers square its phases, and two
double-balanced NMOS quads mix the RF down to a 5 MHz IF. Its main figure is
image rejection at the I/Q outputs. The filter is driven on its I inputs only,
so its outputs stay in quadrature over the whole RC spread, and the drivers
remove the amplitude error that remains.

```
 LO_P/N ──► lo_buffer ──I+/I-──► ppf2 (1.68 GHz, 3.22 GHz) ──4 phases──► lo_driver x4 ──LO0/90/180/270──┐
 (100 ohm)   degenerated pair    Q+/Q- on the buffer's                 three gain stages,             │
             rppd loads          common-mode tap                       three inverters                ▼
 RF_P/N ─────────────────────────────────────────────────────────────────────────────────────► iq_mixer ──► IF_IP/IN, IF_QP/QN
 (100 ohm)                                                                                   8 NMOS switches   (10 k || 2 pF each pair)
 EN, IBIAS ──► bias_enable ──► tail and driver bias, buffer gate bias, VCM_MIX, power-down lines
```

The IP holds no synthesised logic: EN is a level, buffered by transistor
inverters in bias_enable, so there is no logic bench, flow or timing to sign
off. The datasheet (doc/datasheet.md) is written for the receiver's
designers and gives every figure at each corner.

## Results

### The drawn core

The CI run of commit ed12482 on a clean clone (`.ci/run`, which runs
`signoff run signoff/lo_core.toml` whole) signs the drawn core off with
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match of
440 devices and 11 ports, 1242 fF of extracted wiring, and the planted layout fault caught by
LVS. Its extracted netlist, Magic's with each schematic device's fingers
joined into one transistor (`make pex`, doc/mismatch.rst), gives
core_phase_band, the quadrature error at the gates of the core alone, at
every corner:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| core_phase_band, extracted core, worst of 2.40 to 2.48 GHz | within 3 deg | -1.75 | +1.08 | +1.73 | -1.54 | met |
| tie_distance (own rule, layout/rules.py) | at most 20 um | 2.9 | | | | met |
| wide_metal_spacing (own rule, layout/rules.py) | at most 0 pairs | 0 | | | | met |

The same bench on the schematic of the first matching attempt read -1.45 to
+1.28 deg (doc/mismatch.rst); the drawn drivers' wiring capacitance to the
rails accounts for most of the difference (doc/failures/lo-driver-layout-coupling.md).
Up to commit 3d096a0 the sign-off simulated Magic's netlist finger by
finger, in which the kit's fringe capacitance (cfrw/ng) gave each finger
the fringe of a one-finger device; that netlist read -1.82 to +1.62 deg here
and failed wake_time and the LO range rows below.

![lo_core layout](doc/plots/lo_core_layout.png)

The core is 30888 um2: the interleaved filter in the middle, and the four
drivers, one drawn cell placed about both axes, with grounded shields along
the axis between the I and Q drivers (`make layout-plot` draws the picture
from build/gds/lo_core.gds).

### The whole circuit

The figures below come from the same CI run (`signoff run
signoff/iq_downmixer.toml` whole, verdict SIGNOFF OPEN), on the same joined
extracted core with lo_buffer, iq_mixer and bias_enable on their schematics ("extracted
core" in the last column). The ppf2 row runs on the filter's schematic alone
and the loop row on four schematic drivers ("schematic"), and the model rows
come from polyphase/model.py fed by the model bench ("model"). Each figure is
the worst over the LO frequencies and levels of its row at its corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| irr_typical, image rejection | at least 30 dB, tt | 33.3 |  |  |  | extracted core |
| irr_band, image rejection | at least 25 dB | 33.3 | 38.7 | 33.1 | 33.6 | extracted core |
| gain_band, conversion gain from the RF pins | at least -6 dB | -3.24 | -2.97 | -2.85 | -3.59 | extracted core |
| phase_band, quadrature error at the gates | within 3 deg | -1.68 | +1.07 | +1.99 | -1.53 | extracted core |
| wake_time, the worse of two wakes | at most 200 ns | 78.8 | 87.7 | 118.5 | 50.1 | extracted core |
| power_down_current, LO driven | at most 2 uA | 0.025 | 0.001 | 0.030 | 1.493 | extracted core |
| active_power, 2.44 GHz | at most 13 mW, tt | 12.50 |  |  |  | extracted core |
| driver_loop_stability, phase margin | at least 60 deg | 78.9 | 81.3 | 82.2 | 76.5 | schematic |
| startup, from a 50 ns supply ramp | at most 1000 ns | 62.8 | 77.6 | 86.7 | 53.7 | extracted core |
| model_agreement, model less transistors, two samples | within 2 dB, tt | +1.80 |  |  |  | model |
| model_irr_yield (stretch), 5th percentile of the draws | at least 35 dB, tt | 29.1 |  |  |  | model |
| phase_band_stretch (stretch) | within 1.5 deg | -1.68 | +1.07 | +1.99 | -1.53 | extracted core |
| filter_hd3, third harmonic at the filter input | at most -50 dBc | -57.8 | -50.5 | -51.2 | -59.3 | extracted core |
| gate_swing, smallest gate swing over vdd | at least 0.9 | 1.07 | 1.14 | 1.09 | 1.04 | extracted core |
| phase_lo_range, at 0.3 and 0.6 V LO EMF | within 3 deg | -1.67 | +1.57 | +2.21 | -1.74 | extracted core |
| gate_swing_lo_range, at 0.3 and 0.6 V LO EMF | at least 0.9 | 1.07 | 1.13 | 1.09 | 1.04 | extracted core |
| ppf2_quadrature, the filter alone (schematic) | within 0.3 deg | +0.041 | +0.012 | -0.159 | +0.049 | schematic |
| wake_all_high, all four gates high together, two wakes, the second after a 210 ns sleep | at most 0 ns | 0.00 | 0.00 | 0.00 | 0.00 | extracted core |
| sleep_current, 200 ns after EN falls | at most 2 uA | 0.003 | 0.011 | 0.032 | 1.398 | extracted core |
| model_irr_nominal, the model without mismatch | at least 30 dB, tt | 33.3 |  |  |  | model |

phase_band_mismatch, the quadrature error of 20 fixed-seed mismatch samples
at tt against mean +/- 3 sigma within 3 deg, from the same run:

| LO | Samples | Mean (deg) | Sigma (deg) | Mean +/- 3 sigma (deg) | abs(mean) + 3.78 sigma (deg) |
|---|---|---|---|---|---|
| 2.40 GHz | 20 | -1.39 | 0.55 | -3.04 to +0.25 | 3.46 |
| 2.44 GHz | 20 | -1.36 | 0.56 | -3.03 to +0.30 | 3.46 |
| 2.48 GHz | 20 | -1.32 | 0.56 | -3.01 to +0.36 | 3.44 |

One row of the specification is not met on transistors, and stands in
signoff/pending with its reason: phase_band_mismatch, after three recorded
attempts (doc/mismatch.rst). The gate swing exceeds vdd because the gates
ring a little below ground and above the supply.

### The model

polyphase/model.py predicts image rejection from the filter that it reads,
by connectivity, out of the netlist that signoff simulates, with the kit's
rsil and cap_cmim values, spread and mismatch read from the kit's files. The
`model` bench feeds it from simulations at the same corner and sample: the
buffer's source impedance and third harmonic, the drivers' input load, skew,
AM-PM and random phase, and the mixer switches' on resistance. In the same
run as above:

| Figure | Sample 1 | Sample 2 | No mismatch |
|---|---|---|---|
| model image rejection (dB) | 33.59 | 39.74 | 33.34 |
| transistors, irr deck at the same sample (dB) | 33.11 | 37.94 | |
| irr_error_db, model less transistors (model_agreement, within 2 dB) | +0.48 | +1.80 | |
| irr_p5_db, 5th percentile of 2000 draws (model_irr_yield, stretch, 35 dB) | 29.1 | 31.5 | 32.6 |
| drivers' random phase, sigma of 16 drivers (deg) | 0.56 | 0.57 | |
| nf_est_db, an estimate from .noise with the switches held (dB) | 22.3 | 22.3 | 22.3 |

The noise figure is an estimate: ngspice has no periodic noise analysis, and
in a .noise run with the switches held still the RF coupling capacitors
block most of the source's noise at the IF, so it reads high. A planted fault
that ties the filter's Q+ input to I- in the drawing and the schematic takes
the model's image rejection at tt to 28.0 dB (the fault's run in the same CI
run, model), below the project's own row model_irr_nominal, with the drivers
still switching.

The whole CI run took 74 minutes on 8 cores and 490 CPU-minutes (`.ci/run`
timed with `/usr/bin/time`). Its model bench counted 353 to 417 CPU-s for
the model_drivers deck, which still integrates with Gear and has not changed
since commit 8891979, against 219 to 244 CPU-s in the CI run of that commit,
so this machine ran about 1.6 to 1.7 times slower. The CI run of commit
7e127ca, before the transient benches took trapezoidal integration, took 118
minutes and 776 CPU-minutes on a machine about as slow (387 CPU-s for
model_drivers), and ran past the two hours of the machine that lands a stop
(doc/failures/ci-run-time.md). The target of about 30 minutes and 200
CPU-minutes stands in signoff/pending after four recorded attempts
(benches/README.md, Run time, with each bench's CPU time).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is the substrate |
| LO_P, LO_N | input | LO sinusoid, 0.4 V peak differential EMF from 100 ohm (0.3 to 0.6 V), AC-coupled inside |
| RF_P, RF_N | input | RF from 100 ohm, AC-coupled inside by 8.5 pF a side |
| IF_IP, IF_IN, IF_QP, IF_QN | output | I and Q pairs, each loaded by 10 kohm in parallel with 2 pF; common mode is VCM_MIX (about 0.25 V) |
| EN | input | CMOS level, high is active |
| IBIAS | input | 50 uA sourced into the pin while EN is high; the pin opens in power-down |

## Getting started

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
(0.3.0 with the ngspice models, OSDI files and KLayout PCells), a Python with
KLayout's `klayout` module for the kit's PCells and the rule script (named by
`PYTHON_EXE`, /opt/eda/bin/python3 by default), Python 3.11 with venv, GNU
make, and `signoff`, the sign-off tool that judges every figure below. Only a
run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item stands in signoff/pending.

Each of these commands sets up the Python environment (.venv, from
requirements.txt) on a fresh machine and then does its job:

    make irr-tt     # draws and extracts lo_core, then image rejection and gain of the whole circuit at tt, 2.40 to 2.48 GHz
    make test       # tests of the measurement, the model and its bench, the datasheet's generator, the mismatch split, the rule script and the finger join

CI (`.ci/run`) installs what is missing, builds the sizing tables, the
GDS of lo_core and the netlist that both configurations sign off (`make
pex`), runs `make test`, runs `signoff run` whole on
signoff/iq_downmixer.toml and signoff/lo_core.toml, and prints
signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit a cell: lo_buffer, ppf2, lo_driver, lo_core, iq_mixer, bias_enable, and the top level iq_downmixer |
| benches/ | ngspice decks, one a bench; benches/README.md gives their length, step and CPU time |
| polyphase/ | Python: the sizing tables (`make tables`), the measurement of image rejection, phase and settling, the image-rejection model (model.py) and its command bench (model_bench.py), the datasheet's tables and plots (`make plots`), and the mismatch split (`make mismatch-split`) |
| layout/ | the gdstk script of lo_core (`make gds`), the join of each schematic device's extracted fingers into the netlist signed off (`make pex`), the project's latch-up and wide-metal rule script (`make rules`) and the layout picture (`make layout-plot`) |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| tests/ | tests of the measurement, the model and its bench, the plots, the mismatch split, the rule script and the finger join, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the mismatch record, the crossing runs, notes on each design failure, and the plots |

## Sizing tables

`make tables` runs sg13_lv sweeps at tt, ss_cold and ss_hot and writes
build/tables/CORNER/{nmos,pmos,inverter}.csv with build/tables/summary.md:
gm/ID, current density, intrinsic gain, fT and overdrive against L, and an
inverter's trip point, gain at 2.44 GHz, FO4 delay and input capacitance
against its size. The comments beside the devices quote these tables. They
are built, not committed.
