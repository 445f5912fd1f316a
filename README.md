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

## Results

All figures are from `signoff run signoff/iq_downmixer.toml` at commit 9685062,
on the schematic with estimated wire loads and junction areas (no layout is
extracted yet), over 2.40, 2.44 and 2.48 GHz where the row names the band. The
worst value at each corner is given. The ppf2_quadrature row was read from
`signoff sim signoff/iq_downmixer.toml ppf2` at each corner, because that run
stopped on a missing reason in the row. Rows of the specification come first,
then the project's own rows.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| irr_typical, image rejection | at least 30 dB, tt | 35.8 | | | | met |
| irr_band, image rejection | at least 25 dB | 35.8 | 37.3 | 34.9 | 35.2 | met |
| gain_band, conversion gain from the RF pins | at least -6 dB | -3.34 | -3.33 | -2.99 | -3.91 | met |
| phase_band, quadrature error at the gates | within 3 deg | -1.29 | +1.27 | +1.60 | -1.27 | met on the schematic; the extracted core is pending |
| phase_band_mismatch, mean and 3 sigma of 20 samples | within 3 deg, tt | -6.96 to +5.71 | | | | pending |
| wake_time | at most 200 ns | 68.6 | 76.8 | 102.7 | 35.4 | met |
| power_down_current, LO driven | at most 2 uA | 0.021 | 0.001 | 0.024 | 1.35 | met |
| active_power, 2.44 GHz | at most 13 mW, tt | 11.3 | | | | met |
| driver_loop_stability, phase margin | at least 60 deg | 82.7 | 82.8 | 84.8 | 81.5 | met |
| startup, from a 50 ns supply ramp | at most 1000 ns | 52.9 | 70.2 | 78.9 | 41.8 | met |
| model_agreement | within 2 dB | | | | | pending, the model is not built |
| model_irr_yield (stretch) | at least 35 dB | | | | | not measured, the model is not built |
| phase_band_stretch (stretch) | within 1.5 deg | -1.29 | +1.27 | +1.60 | -1.27 | missed at ss_hot |
| phase_band_mismatch_stretch (stretch) | within 1.5 deg, tt | -6.96 to +5.71 | | | | missed |
| filter_hd3, third harmonic at the filter input | at most -50 dBc | -58.1 | -50.4 | -51.0 | -59.4 | met |
| gate_swing, smallest gate swing over vdd | at least 0.9 | 1.09 | 1.17 | 1.11 | 1.06 | met |
| phase_lo_range, quadrature error at 0.3 and 0.6 V LO EMF | within 3 deg | -1.63 | +1.64 | +1.87 | -1.48 | met |
| gate_swing_lo_range, at 0.3 and 0.6 V LO EMF | at least 0.9 | 1.09 | 1.16 | 1.10 | 1.06 | met |
| ppf2_quadrature, the filter alone | within 0.3 deg | +0.009 | -0.084 | -0.061 | -0.007 | met |

The gate swing exceeds vdd because the gates ring a little below ground and
above the supply. Power-down current at ff_hot is mostly the leakage of the
drivers' output devices. The row phase_band_mismatch is the main open figure:
its 20 samples at tt have a sigma of 2.1 deg, because the drivers turn gain
and offset mismatch into delay (doc/failures/lo_driver.md). signoff/pending lists
it with the parts that are not built yet: the drawn lo_core and its analog
configuration, the model, the datasheet and the planted faults.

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

    make irr-tt     # draws lo_core, then image rejection and gain of the whole circuit at tt, 2.40 to 2.48 GHz
    make test       # tests of the measurement, the mismatch split and the rule script

CI (`.ci/run`) installs what is missing, builds the sizing tables and the
GDS of lo_core, runs `make test`, runs `signoff run` whole on
signoff/iq_downmixer.toml and signoff/lo_core.toml, and prints
signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit a cell: lo_buffer, ppf2, lo_driver, lo_core, iq_mixer, bias_enable, and the top level iq_downmixer |
| benches/ | ngspice decks, one a bench; benches/README.md gives their length, step and CPU time |
| polyphase/ | Python: the sizing tables (`make tables`), the measurement of image rejection, phase and settling, and the mismatch split (`make mismatch-split`) |
| layout/ | the gdstk script of lo_core (`make gds`), the project's latch-up and wide-metal rule script (`make rules`) and the layout picture (`make layout-plot`) |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| tests/ | tests of the measurement and the rule script, and the planted faults in tests/faults/ |
| doc/ | the design review, the mismatch record, the crossing runs, notes on each design failure, and the plots |

## Sizing tables

`make tables` runs sg13_lv sweeps at tt, ss_cold and ss_hot and writes
build/tables/CORNER/{nmos,pmos,inverter}.csv with build/tables/summary.md:
gm/ID, current density, intrinsic gain, fT and overdrive against L, and an
inverter's trip point, gain at 2.44 GHz, FO4 delay and input capacitance
against its size. The comments beside the devices quote these tables. They
are built, not committed.
