# lo_driver drawn: coupling between stages and across the axis

The driver is one cell, drawn once and placed four times about the two axes
of the core. Its columns follow the signal from the filter output on the
right to the gate output on the left: three gain stages, the trip-point
replica with the first inverter, and the second and output inverters. Each
gain stage stacks its two coupling capacitors at the bottom, next to the axis
between the I and Q drivers, with the via stack of its input at their right
side. An NMOS row with its ptap and vss rail, two PMOS rows in one NWell with
an ntap, and the rhigh units lie above every column. A PMOS of repeated units
is drawn as two halves, one in each PMOS row, with their drains in line:

```
y 40-58   rhigh units (16.9 um, heads down)              vbp rail
y 33-38   upper PMOS row, vdd rail
y 28-33   lower PMOS row, ntap, vdd rail
y 22-27   NMOS row, ptap, vss rail                       pd rail
y  1-21   coupling caps, p below n                       trip cap
          | inv3  inv2 | trip, inv1 | stage 3 | stage 2 | stage 1 |  <- o0
```

The cell is 68.3 um by 58.1 um. Every matched device (the three gain stages,
the three inverters and the trip-point replica) has a one-finger dummy of its
finger width and length at each end of each row it occupies, with gate, drain
and source on its rail; the power-down switches have none. The rhigh
resistors are series units of 16.9 um, two for 33.8 um and four for 67.6 um.

## Seen

The first drawing, of the driver netlist as it stood before its devices were
split into units, passed DRC and LVS. The core bench on the extracted core
(`signoff sim signoff/lo_core.toml core --corner tt`, working tree) gave
-3.18 to -3.17 deg over 2.40 to 2.48 GHz, against -1.22 deg on the schematic
(the same command with `--schematic`). The driver inputs fell from 59.0 and
62.1 mV (I and Q) to 51.1 and 53.9 mV.

Groups of capacitors were removed from copies of the extracted netlist, and
each copy was run with the deck that `signoff sim` wrote for tt at 2.44 GHz,
with `klu` added to its options. The table gives phase_error_deg, extracted,
with that same netlist.

| Extracted netlist at tt, 2.44 GHz | First drawing | With the fixes below |
|---|---|---|
| as extracted | -3.18 | -2.30 |
| without coupling between the I and Q drivers | -2.46 | |
| without the drivers' capacitance to vss, vdd, pd and vbp | -2.71 | -1.61 |
| without coupling between the drivers' inner nets | -1.88 | -1.80 |
| without any capacitance on the drivers' inner nets | -1.62 | -1.50 |
| without rail capacitance on the gain stages' nets | | -1.70 |
| without gate to drain coupling in the gain stages | | -2.05 |
| rail capacitance on the gain stages' nets times 0.8 | | -2.18 |

## Cause

The I and Q drivers face each other across the axis with their lowest
capacitors, 3 um apart. Their gain stage nodes coupled 0.18 and 0.19 fF to the
same nodes of the other driver, and the PMOS gates about 0.1 fF each, so each
driver took in a little of the phase 90 deg away. Within a driver, the input
stack of each stage reached its top plates through a TopMetal1 strap along the
side of the column, 1.9 um from the top plates of the stage before it. That
coupled each stage's input to its output: 0.87 fF from o0 to stage1 and
0.86 fF from stage1 to stage2. The two units of each NMOS bias resistor lay
0.68 um apart and added 0.21 fF from each NMOS gate to its drain.

## Fix

Grounded lines run along the axis between the I and Q drivers on Metal3,
Metal5 and TopMetal1, the levels of the input wires, the bottom plates and the
top plates, and the drivers sit 2.5 um off the axis. Each input stack now
joins only the nearest corner of one top plate, and a short TopMetal1 bridge
joins the two top plates of a column, so the top plates of neighbouring
columns face each other 4.2 um apart and no strap runs between them. The
NMOS bias resistors' units are 1.4 um apart. No coupling is left across the
axis (the outputs keep the filter's own 0.12 fF between o0 and o90), o0 to
stage1 fell to 0.51 fF and stage1 to stage2 to 0.44 fF, and the extracted core
read -2.30 deg at tt.

What remained was mostly capacitance to the rails on the gain stages' gates
and outputs, 2.6 to 4.7 fF each, on the MIM bottom plates and on the Metal3
risers from the plates to the devices and on to the resistor heads. A fifth
less of it moved tt by 0.12 deg, so a denser floorplan would buy little.

## The drawing of the split netlist

The netlist then split the devices that set the quadrature's spread into
repeated units, with the gain stages' PMOS at L = 0.2 um in 24 or 18 fingers.
Each such PMOS is drawn as two halves in the two PMOS rows, and the finger
pitch follows each device's length (0.51, 0.54 and 0.58 um at L = 0.13, 0.16
and 0.2 um). The fixes above carry over. The wiring capacitance of the nets
of lo0's driver, from the netlist that `signoff extract signoff/lo_core.toml`
writes (working tree, extracted), is the same in all four drivers:

| Net | Total (fF) | To vss and vdd (fF) |
|---|---|---|
| o0 (filter output and driver input) | 8.00 | 5.01 and 0 |
| ngate1, pgate1 | 5.60, 10.51 | 2.86 and 0.42, 2.31 and 4.65 |
| stage1 | 11.15 | 3.51 and 2.79 |
| ngate2, pgate2 | 5.82, 10.40 | 2.38 and 0.42, 2.33 and 4.69 |
| stage2 | 11.20 | 3.72 and 2.82 |
| ngate3, pgate3 | 6.70, 9.88 | 2.92 and 0.52, 2.67 and 3.87 |
| stage3 | 11.12 | 4.27 and 3.18 |
| square, trip | 12.97, 3.61 | 4.50 and 4.50, 0.85 and 1.45 |
| inverted1, inverted2 | 11.63, 13.76 | 2.77 and 5.94, 3.62 and 7.51 |
| lo0 | 11.89 | 3.43 and 6.60 |

The filter alone, extracted on its own, carries 3.65 fF on each output, and
its mid nodes keep 5.25 to 5.38 fF in the core. The PMOS gates and the stage
outputs grew most with the split netlist, from 5.4 to 6.3 fF and 7.2 to
7.4 fF in the drawing of the earlier netlist, because each gain stage PMOS
now has 24 or 18 fingers in place of 2 or 4.

The drawing of this netlist passes DRC and LVS, and its extracted core holds
core_phase_band at every corner. `signoff run signoff/lo_core.toml` (commit
0657c08, extracted, core bench with a 1 ps step) gave:

| Corner | 2.40 GHz | 2.44 GHz | 2.48 GHz |
|---|---|---|---|
| tt | -1.80 | -1.82 | -1.83 |
| ss_cold | +1.55 | +1.30 | +1.04 |
| ss_hot | +1.31 | +1.61 | +1.76 |
| ff_hot | -1.36 | -1.39 | -1.41 |

The driver inputs at tt came out at 90 and 95 mV peak to peak (I and Q) on
the extracted core.

## Run time

One extracted core run of the first drawing cost about 17 CPU-minutes at tt,
against 40 s on the schematic. A 2 ns run of the same deck spent 73 of its
96 s factoring the matrix. Grounding the coupling capacitors among the
filter's nets in a copy cut that to 6 s, while grounding those among the
drivers' nets did not, so the filter's mesh of coupling capacitors, joined to
the drivers, makes ngspice's default sparse solver fill in. With `klu` in the
options the same 20 ns run took 172 s and gave the same figures to six
digits.

The core bench of the split netlist's drawing, at tt and 2.44 GHz, was timed
on copies of the deck that `signoff run signoff/lo_core.toml` wrote (commit
0657c08, extracted, `/usr/bin/time`, other runs on the machine): 267 CPU-s with
a 1 ps step and 147 CPU-s with 2 ps, which moved phase_error_deg from -1.82017
to -1.81907 deg, so the bench now steps at 2 ps. Without the 160 dummies, in a
copy of the netlist, the run took 113 CPU-s with the same figure. The time
follows the count of MOS instances, and the extraction gives one for each
finger: 836 against the schematic's 328. From commit 4a46f19 both configurations sign
off Magic's netlist with each schematic device's fingers joined into one
transistor (layout/join_fingers.py, doc/mismatch.rst), 328 instances, and
the core bench reads -1.76 to +1.73 deg over the corners in the CI run of
that commit.
