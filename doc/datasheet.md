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
and the bias follows about 2 ns later. Every wake therefore starts from the
same state, and the four gates are never high together, which would turn on
all eight switches at once (row wake_all_high). The supply current 200 ns
after EN falls is the row sleep_current; with EN held low and the LO still
driven it is the row power_down_current.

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
This part is written by `make plots RUN_NAME="..."` from the run folders of
the final sign-off run; it holds no figures until then.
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
after a short sleep starts from the same state as one after a long sleep.
The wake bench (benches/wake.sp) wakes the circuit, sleeps for 210 ns and
wakes it again, and reports the worse wake as wake_time, the supply current
200 ns into the sleep as sleep_current, and any time with all four gates
high as wake_all_high (lo_driver: slow wake and a common kick into
power-down).

## Open rows and the limits of these figures

The open items are listed above, as signoff/pending held them when the
tables were generated. Of them:

- phase_band_mismatch is not met. On the CI run of commit 4a46f19, mean
  +/- 3 sigma of the 20 samples at tt spans -3.04 to +0.26 deg at 2.40 GHz,
  -3.03 to +0.32 deg at 2.44 GHz and -3.01 to +0.37 deg at 2.48 GHz, so the
  lower bound misses -3 deg by 0.01 to 0.04 deg. Three attempts at the
  drivers' matching are recorded (Quadrature under mismatch), and meeting it
  needs a change of topology that is not built. The table above gives the
  final run's bounds.
- ci_run_time is not met. The CI run of commit 4a46f19 took 56 minutes on
  8 cores and 404 CPU-minutes, against the aim of about 30 minutes and
  200 CPU-minutes.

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
