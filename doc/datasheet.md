# iq_downmixer: I/Q down-conversion mixer with RC polyphase LO generation

The iq_downmixer is the quadrature LO generator and passive I/Q mixer of a
2.4 GHz low-IF receiver for a duty-cycled short-range radio. It is built on
IHP SG13G2 sg13_lv devices and works from 1.08 to 1.32 V and -40 to 85 C. One
differential LO sinusoid at 2.40 to 2.48 GHz is buffered into a second-order
RC polyphase filter, four limiting drivers square the filter's four phases,
and two double-balanced NMOS quads mix the RF down to a 5 MHz IF. Its main
figure is image rejection at the I/Q outputs. EN wakes the whole path and
puts it to sleep, so the radio can duty-cycle it.

```
 LO_P/N ──► lo_buffer ──I+/I-──► ppf2 (1.68 GHz, 3.22 GHz) ──4 phases──► lo_driver x4 ──LO0/90/180/270──┐
 (100 ohm)   degenerated pair    Q+/Q- on the buffer's                 three gain stages,             │
             rppd loads          common-mode tap                       three inverters                ▼
 RF_P/N ─────────────────────────────────────────────────────────────────────────────────────► iq_mixer ──► IF_IP/IN, IF_QP/QN
 (100 ohm)                                                                                   8 NMOS switches   (10 k || 2 pF each pair)
 EN, IBIAS ──► bias_enable ──► tail and driver bias, buffer gate bias, VCM_MIX, power-down lines
```

lo_core, the filter and the four drivers, is drawn (layout/lo_core.py). The
other blocks are schematics with estimated wire loads.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is the substrate |
| LO_P, LO_N | input | LO sinusoid, 0.4 V peak differential EMF from 100 ohm (0.3 to 0.6 V), AC-coupled inside |
| RF_P, RF_N | input | RF from 100 ohm, AC-coupled inside by 8.5 pF a side |
| IF_IP, IF_IN, IF_QP, IF_QN | output | I and Q pairs, each loaded by 10 kohm in parallel with 2 pF; common mode is VCM_MIX (about 0.25 V) |
| EN | input | CMOS level, high is active |
| IBIAS | input | 50 uA sourced into the pin while EN is high; the pin opens in power-down |

## Normal operation

**Supply.** VDD is 1.08 to 1.32 V. The figures below hold at 1.08 V for the
slow corners, 1.2 V at tt and 1.32 V at the fast corner.

**LO.** Drive LO_P and LO_N from a 100 ohm differential source with a
sinusoid of 0.4 V peak differential EMF. Every row holds at that level, and
the rows phase_lo_range and gate_swing_lo_range hold the quadrature and the
gate swing at 0.3 and 0.6 V. The inputs are AC-coupled, so the source's DC
level does not matter. The LO buffer keeps its third harmonic low by driving
the filter gently (row filter_hd3). A square-wave LO, or a larger one, brings
harmonics that the filter passes in the wrong sequence and that the limiters
turn into quadrature error.

**RF and IF.** The RF comes from a 100 ohm differential source and is
AC-coupled to the switches. Each IF pair is meant to see 10 kohm in parallel
with 2 pF, and sits at VCM_MIX, about 0.25 V, which keeps the switches'
overdrive at the slow corner. The IF is read as z = I + jQ with
I = IF_IP - IF_IN and Q = IF_QP - IF_QN. With the LO below the wanted RF, the
wanted tone lands at +5 MHz in z and the image at -5 MHz. Conversion gain is
given from the differential RF voltage at the RF pins to each IF pair.

**IBIAS.** Source 50 uA into IBIAS while EN is high. The pin sits well
above ground, so a PMOS mirror on VDD serves (the benches use one, and count its
current in the supply figures). In power-down the pin is switched open and
draws only leakage, so the source needs no switch of its own.

**EN.** EN is a CMOS level, high for active. It is a plain level: the IP holds
no synthesised logic and no clocked state, and EN is buffered by transistor
inverters in bias_enable. When EN rises, the reference and its mirrors start,
the buffer and the drivers bias up, and the four gates settle into full
swing and quadrature within the wake_time row's limit. When EN falls, the
drivers' power-down lines hold every driver node at a defined level first,
and the bias follows about 2 ns later. After a sleep of at least 210 ns (the
wake bench), a wake starts from the same state as one from a long sleep, and
the four gates are never high together (row wake_all_high). Shorter sleeps
can fail this. After sleeps of 15 and 40 ns the four gates go high together early
in the next wake, which turns on all eight switches at once, so keep EN low
for at least 210 ns. The supply current 200 ns after EN falls is the row
sleep_current; with EN held low and the LO still driven it is the row
power_down_current.

**Start-up.** With EN tied high, the IP starts from a supply ramp of 50 ns
without help (row startup).

## Figures

Every figure comes from `signoff run` on the two configurations of the
project. signoff/iq_downmixer.toml simulates the whole circuit on
transistors at four corners, with lo_core as the extracted netlist of its
drawing (Magic's extraction, each schematic device's fingers joined by
`make pex`) and the other blocks as schematics. signoff/lo_core.toml holds
the drawn core to the kit's DRC, LVS, the project's latch-up and wide-metal
rules, and its own quadrature row. The model's rows come
from polyphase/model.py, fed by block simulations at the same corner and
sample. The column "From" says which netlist gave each figure: the extracted
core, the schematic (the filter alone, or the drivers alone in the loop
bench), the drawn layout, or the model.

| Corner | Process | VDD | Temperature | rsil and cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -40 C | low (bcs), the lowest RC product |
| ss_hot | ss | 1.08 V | 85 C | high (wcs), the highest RC product and the slowest drivers |
| ff_hot | ff | 1.32 V | 85 C | low (bcs), the leakage corner |

Mismatch runs 20 fixed-seed samples at tt. A row marked stretch is printed
and gates nothing.

<!-- begin: generated by python3 -m polyphase.plots -->
The tables and plots below are generated by `python3 -m polyphase.plots` (`make plots`) from the CI run of commit ed12482: run folders build/signoff/iq_downmixer and build/signoff/lo_core. Every figure is the worst over the LO frequencies and levels of its row at its corner; a row of mismatch samples gives its mean - 3 sigma to mean + 3 sigma.

### The whole circuit (CI run of commit ed12482, `signoff run signoff/iq_downmixer.toml`)

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|
| `irr_typical` | at least 30 dB | 33.28 |  |  |  | extracted core | met |
| `irr_band` | at least 25 dB | 33.28 | 38.65 | 33.05 | 33.56 | extracted core | met |
| `gain_band` | at least -6 dB | -3.244 | -2.971 | -2.848 | -3.586 | extracted core | met |
| `phase_band` | at least -3, at most 3 deg | -1.677 | 1.07 | 1.986 | -1.525 | extracted core | met |
| `phase_band_mismatch` | at least -3, at most 3 deg | -3.04 to +0.36 |  |  |  | extracted core | missed |
| `wake_time` | at most 200 ns | 78.82 | 87.68 | 118.5 | 50.1 | extracted core | met |
| `power_down_current` | at most 2 uA | 0.02458 | 0.001336 | 0.03014 | 1.493 | extracted core | met |
| `active_power` | at most 13 mW | 12.5 |  |  |  | extracted core | met |
| `driver_loop_stability` | at least 60 deg | 78.92 | 81.25 | 82.23 | 76.53 | schematic | met |
| `startup` | at most 1000 ns | 62.81 | 77.61 | 86.68 | 53.74 | extracted core | met |
| `model_agreement` | at least -2, at most 2 dB | 1.8 |  |  |  | model | met |
| `model_irr_yield` | at least 35 dB | 29.14 |  |  |  | model | missed (stretch) |
| `phase_band_stretch` | at least -1.5, at most 1.5 deg | -1.677 | 1.07 | 1.986 | -1.525 | extracted core | missed (stretch) |
| `phase_band_mismatch_stretch` | at least -1.5, at most 1.5 deg | -3.04 to +0.36 |  |  |  | extracted core | missed (stretch) |
| `filter_hd3` | at most -50 dBc | -57.75 | -50.5 | -51.22 | -59.33 | extracted core | met |
| `gate_swing` | at least 0.9 share of vdd | 1.074 | 1.135 | 1.091 | 1.042 | extracted core | met |
| `phase_lo_range` | at least -3, at most 3 deg | -1.667 | 1.569 | 2.214 | -1.739 | extracted core | met |
| `gate_swing_lo_range` | at least 0.9 share of vdd | 1.069 | 1.131 | 1.085 | 1.037 | extracted core | met |
| `ppf2_quadrature` | at least -0.3, at most 0.3 deg | 0.041 | 0.0117 | -0.159 | 0.04904 | schematic | met |
| `wake_all_high` | at most 0 ns | 0 | 0 | 0 | 0 | extracted core | met |
| `sleep_current` | at most 2 uA | 0.002768 | 0.01108 | 0.03218 | 1.398 | extracted core | met |
| `model_irr_nominal` | at least 30 dB | 33.34 |  |  |  | model | met |

### The drawn core (CI run of commit ed12482, `signoff run signoff/lo_core.toml`)

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|
| `core_phase_band` | at least -3, at most 3 deg | -1.755 | 1.079 | 1.734 | -1.535 | extracted core | met |
| `tie_distance` | at most 20 um | 2.9 |  |  |  | drawn layout | met |
| `wide_metal_spacing` | at most 0 pairs | 0 |  |  |  | drawn layout | met |

### phase_band_mismatch by LO frequency (CI run of commit ed12482)

| LO | Samples | Mean (deg) | Sigma (deg) | Mean +/- 3 sigma (deg) | abs(mean) + 3.78 sigma (deg) |
|---|---|---|---|---|---|
| 2.40 GHz | 20 | -1.39 | 0.55 | -3.04 to +0.25 | 3.46 |
| 2.44 GHz | 20 | -1.36 | 0.56 | -3.03 to +0.30 | 3.46 |
| 2.48 GHz | 20 | -1.32 | 0.56 | -3.01 to +0.36 | 3.44 |

### Noise figure estimate (CI run of commit ed12482)

From .noise of the mixer with its switches held in one LO phase, since ngspice has no periodic noise analysis; an estimate, not a measured figure.

| Model run | nf_est_db (dB, an estimate) |
|---|---|
| tt f lo 2440000000.0 | 22.35 |
| tt sample 1 | 22.34 |
| tt sample 2 | 22.31 |

### What each row holds

| Row | What it holds |
|---|---|
| `irr_typical` | image rejection at the I/Q IF outputs, wanted and image tones at LO +/- 5 MHz, whole circuit on transistors |
| `irr_band` | image rejection over the band at every corner, whole circuit on transistors |
| `gain_band` | conversion gain from the differential RF at the mixer input to each differential IF output, the lower of I and Q |
| `phase_band` | quadrature phase error at the mixer gates over the band, on the extracted core |
| `phase_band_mismatch` | quadrature phase error, mean +/- 3 sigma of 20 fixed-seed mismatch samples, on the extracted core |
| `wake_time` | from EN rising until all four LO phases reach 90% of full swing and settle within 3 deg of final quadrature |
| `power_down_current` | supply current with EN low and the LO input driven |
| `active_power` | supply power with EN high at 2.44 GHz |
| `driver_loop_stability` | phase margin of the self-biased driver's rhigh feedback loop, from its return ratio |
| `startup` | from a supply ramp with EN high until the four LO phases are in quadrature within 3 deg at full swing |
| `model_agreement` | model image rejection less the transistors' image rejection, same fixed mismatch sample, typical corner |
| `model_irr_yield` | 5th percentile of the model's image rejection over its mismatch draws, the drivers' random phase among them |
| `phase_band_stretch` | quadrature phase error over the band on the extracted core |
| `phase_band_mismatch_stretch` | quadrature phase error, mean +/- 3 sigma of 20 fixed-seed mismatch samples, on the extracted core |
| `filter_hd3` | third harmonic at the filter input, nominal LO, whole circuit on transistors |
| `gate_swing` | smallest peak-to-peak swing of the four mixer gates, nominal LO |
| `phase_lo_range` | quadrature phase error at the mixer gates at 0.3 and 0.6 V peak differential LO EMF |
| `gate_swing_lo_range` | smallest peak-to-peak swing of the four mixer gates at 0.3 and 0.6 V peak differential LO EMF |
| `ppf2_quadrature` | quadrature of the filter alone over the band, each rsil as five units with its substrate capacitance spread along it |
| `wake_all_high` | time with all four mixer gates above mid-supply together, from the first EN rise through a second wake after a 210 ns sleep |
| `sleep_current` | supply current 200 ns after EN falls from a wake, LO driven, the bench's IBIAS source counted |
| `model_irr_nominal` | the model's image rejection without mismatch at 2.44 GHz, from the filter of the simulated netlist and the model bench's block decks |
| `core_phase_band` | quadrature phase error at the four driver outputs of the extracted lo_core over the band, driven at the filter input through the LO buffer's output impedance and loaded by the mixer gates and their wiring |
| `tie_distance` | largest distance from N+ active outside a well to a substrate tie (LU.b), measured by layout/rules.py |
| `wide_metal_spacing` | edge pairs that break the wide-line spacing rules of Metal1 to Metal5 and TopMetal2, measured by layout/rules.py |

### Open items (signoff/pending when this part was generated)

| Item | Reason |
|---|---|
| `iq_downmixer:spec:phase_band_mismatch` | not met after three recorded attempts (doc/mismatch.rst): on the extracted core, fingers joined into the schematic's devices, mean +/- 3 sigma at tt spans -3.04 to +0.25 deg at 2.40 GHz, -3.03 to +0.30 at 2.44 GHz and -3.01 to +0.36 at 2.48 GHz (20 samples, CI run of commit ed12482; -3.04 to +0.26, -3.03 to +0.32 and -3.01 to +0.37 with Gear integration in the CI runs of commits 4a46f19 and 8891979); abs(mean) + 3.78 sigma is 3.44 to 3.46 deg |
| `ci_run_time` | not met after four recorded attempts (benches/README.md, Run time): the CI run of commit ed12482 took 74 minutes on 8 cores and 490 CPU-minutes, on a machine that ran the unchanged Gear deck model_drivers in 353 to 417 CPU-s against 219 to 244 in the CI run of commit 8891979 (the model bench's own count); that of commit 7e127ca, before trapezoidal integration, took 118 minutes and 776 CPU-minutes on a machine about as slow and ran past two hours on the machine that lands a stop; against about 30 minutes and 200 CPU-minutes; the twelve irr runs need two 260 ns transients at a 10 ps trapezoidal step for their accuracy, the 60 mismatch samples need 80 LO periods to settle, and the drivers are 328 instances for the kit's per-instance length offset |

### Plots

![image rejection and gain over the band](plots/irr_band.png)

Image rejection and conversion gain at 2.40, 2.44 and 2.48 GHz at each corner (rows irr_band and gain_band, extracted core, CI run of commit ed12482). The dashed lines are the limits at every corner, the dotted one the 30 dB of irr_typical at tt.

![quadrature error under mismatch](plots/phase_mismatch.png)

Quadrature error at the gates of the mismatch samples at tt (20 at 2.40 GHz, 20 at 2.44 GHz, 20 at 2.48 GHz; row phase_band_mismatch, extracted core, CI run of commit ed12482), with mean +/- 3 sigma as the black bars. Beside them, the model's 6000 draws of its quadrature error (model bench, tt f lo 2440000000.0, tt sample 1, tt sample 2).

![wake](plots/wake.png)

The first wake at ss_hot (wake bench, extracted core, CI run of commit ed12482). Above, each mixer gate's swing in each LO period, with the 90% that the wake must reach. Below, the quadrature error in each LO period with the band of 3 deg about its final value, and the four gates over two LO periods from the end of the wake. The solid line is EN halfway up its edge, the dashed one the end of the wake.
<!-- end: generated by python3 -m polyphase.plots -->

### The drawn core

![lo_core layout](plots/lo_core_layout.png)

The filter sits in the middle with its resistor units and capacitors
interleaved across the four phases, and the four drivers are copies of one
drawn cell placed about both axes, with grounded shields between the I and Q
drivers. `make layout-plot` draws the picture from build/gds/lo_core.gds.

## From the filter's analysis to this circuit

The filter follows Explicit Analysis of RC Polyphase Filter for I, Q Signal
Generation and Image Rejection. Section III gives the first-order section's
transfer function for complex signals, G1, and Section IV the second-order
cascade's, G2 (eq. 4). With the I inputs driven and the Q inputs at AC
ground, as in Example 1 of Section II, the outputs are exactly 90 deg apart
at every frequency, and an RC product away from 1/omega shows only as an
I/Q amplitude ratio. The second section flattens that ratio over a range of
RC (Example 2). ppf2 is sized from G2 with staggered poles near 1.68 and
3.22 GHz: 1 kohm in both sections, 94.7 fF in the first and 49.4 fF in the
second. The analysis assumes ideal resistors and capacitors, ideal voltage
sources at the inputs, and outputs that draw no current. This circuit
departs from each of those, and the rest of the chain was shaped by the
departures.

### rsil and cap_cmim, with their spread

The resistors are the kit's rsil, 1 um wide, and the capacitors its
cap_cmim. Their corner spread and rsil's temperature coefficient move the RC
product over a wide range, which the corners span: ss_cold has the lowest
RC, ss_hot the highest. Driven on its I inputs only, the filter turns all of
that spread into I/Q amplitude ratio and keeps its quadrature; the row
ppf2_quadrature holds the filter alone within 0.3 deg at every corner. Their
mismatch draws move the quadrature little, because the random part comes
from the drivers (Quadrature under mismatch, Split of the first driver).

The kit's rsil model puts each resistor's substrate capacitance at its two
ends, so a resistor modelled as one device hides the lag that its spread
capacitance gives it. Each resistor is therefore simulated and drawn as five
series units, so that the capacitance is spread along it. That makes the
resistor branch lag by about omega R Cp / 6, and the capacitor branch has no
such lag, so the outputs left quadrature by an amount that grows with the RC
product and changes sign across the corners. Each capacitor now has a short rsil in series, with
Rs C = R Cp / 6 (33 ohm in the first section, 63 ohm in the second). Both
lags then scale with frequency and with the rsil spread, and cancel at every
corner (ppf2: quadrature error from capacitance along the rsil resistors).

### A real buffer on the I inputs

The analysis drives the filter from ideal sources. Here a degenerated NMOS
pair with 200 ohm rppd loads drives the I inputs, and the Q inputs sit on a high-ohmic centre tap of the
buffer's outputs, so every filter node shares one DC level and no LO current
flows in the tap. Quadrature with I-only drive survives the buffer's output
impedance and the drivers' input capacitance as long as both are the same on
each side. Harmonics do not survive: the third harmonic of the LO reaches
the filter outputs as a negative sequence, and the limiters turn it into
phase error of about twice its relative amplitude in radians. The buffer
therefore drives the filter with a small part of its headroom, the filter's
impedance was raised to 1 kohm so that it barely loads the buffer, and the
row filter_hd3 holds the third harmonic at the filter input to at most
-50 dBc.

### Limiting drivers in place of ideal loads

The analysis takes the outputs unloaded and reads their phase directly.
Here each output drives a limiting driver: 60 fF coupling capacitors into
three current-biased gain stages, a first inverter biased from a replica of
its trip point, and two inverters to the mixer gates. Each driver input sees
only some tens of millivolts, and the drivers give full swing from it at
every corner (row gate_swing).
The limiters remove the filter's amplitude ratio, but they turn amplitude
into delay at about 3 deg/dB, so the ratio of about 0.44 dB becomes the
largest systematic part of the quadrature error, and the drivers' own
mismatch sets its random part (Quadrature under mismatch, How mismatch
reaches the gates and Attempt 3). Quadrature is therefore set by the drivers,
not by the filter. The rows phase_band and phase_band_mismatch take it at the
mixer gates from the mid-supply crossings, so a chain that does not switch
fails rather than reporting the filter's linear 90 deg. The two quads share
the RF node behind the source, so an LO phase error reaches the IF somewhat
enlarged (Design review, finding 4), and image rejection is taken at the IF
outputs, not from the gate phase.

### A fast enable for duty cycling

The analysis has no supply and no bias. bias_enable mirrors IBIAS into the
buffer tail and the drivers' PMOS bias, sets the buffer's gate bias and
VCM_MIX, and opens the IBIAS path in power-down. It shuts the bias down from
late enable lines, about 2 ns behind the drivers' own, because going down
together the stages kicked all four first-inverter inputs below their trip
points and the four gates went high together. The drivers hold every stage
output low and the first inverter's input high in power-down, so a wake
after a sleep of 210 ns starts from the same state as one after a long sleep.
After a sleep of 15 ns it does not.
The wake bench (benches/wake.sp) wakes the circuit, sleeps for 210 ns and
wakes it again, and reports the worse wake as wake_time, the supply current
200 ns into the sleep as sleep_current, and any time with all four gates
high as wake_all_high (lo_driver: slow wake and a common kick into
power-down).

## Open rows and the limits of these figures

The open items are listed above, as signoff/pending held them when the
tables were generated. Of them:

- phase_band_mismatch is not met. In the CI run of commit ed12482 mean +/- 3
  sigma of the 20 samples at tt spans -3.04 to +0.25 deg at 2.40 GHz, -3.03
  to +0.30 deg at 2.44 GHz and -3.01 to +0.36 deg at 2.48 GHz, so the lower
  bound misses -3 deg by 0.01 to 0.04 deg, as in earlier runs. Three
  attempts at the drivers' matching are recorded (Quadrature under
  mismatch), and meeting it needs a change of topology that is not built.
  The table above gives the final run's bounds.
- ci_run_time is not met. The CI run of commit ed12482 took 74 minutes on 8
  cores and 490 CPU-minutes, on a machine that ran the unchanged
  model_drivers deck about 1.6 to 1.7 times slower than the CI run of commit
  8891979 did. That of commit 7e127ca, before the transient benches took
  trapezoidal integration, took 118 minutes and 776 CPU-minutes on a machine
  about as slow, and ran past two hours on the machine that lands a stop.
  The aim is about 30 minutes and 200 CPU-minutes. Four attempts are
  recorded with the benches' run times.

model_agreement holds the model against the transistors on image rejection
at two fixed mismatch samples at tt, and model_irr_yield, a stretch row,
gives the 5th percentile of the model's image rejection over its draws;
their figures and status are in the tables above.

The IP has no synthesised logic, so it has no logic bench, flow or slack to
report: EN is a level, buffered by transistor inverters in bias_enable.

The noise figure that the model bench prints, nf_est_db, is an estimate.
ngspice has no periodic noise analysis and its devices are silent in a
transient, so it comes from a .noise run of the mixer with its switches held
in one LO phase. It reads high: held still, the switches translate nothing,
and at the 5 MHz of the IF the 8.5 pF RF coupling capacitors block most of
the source's noise, so the source's share of the output noise is small.

The model's draws sit on top of the systematic terms of the same corner:
the filter at the LO and at its third harmonic, the drivers' skew and AM-PM,
and the mixer's shared-source network. In each draw the kit's rsil and
cap_cmim mismatch moves the filter, and each driver's phase takes a normal
draw with the sigma of the 16 drivers of four extracted cores, simulated by
the model bench in the same mismatch sample. The draws leave out the
buffer's and the mixer switches' mismatch.
