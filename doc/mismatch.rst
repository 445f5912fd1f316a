Quadrature under mismatch
=========================

The row phase_band_mismatch holds the quadrature error at the mixer gates,
mean and 3 sigma of 20 fixed-seed mismatch samples at tt, within 3 deg at
2.40, 2.44 and 2.48 GHz, on the extracted core. The design review's finding 8
sets the design margin for 20 samples at a mean plus 1.26 times the 3-sigma
figure, that is ``|mean| + 3.78 sigma`` of at most 3 deg. This document
records where the spread comes from, each change made against it, and the
figures that each change gave.

How mismatch reaches the gates
------------------------------

The kit draws a length offset dL (sigma 2 nm) and a width offset dW (4 nm)
once for each MOS instance, whatever its size or finger count, and a
threshold offset delvto of 3.9 mV um (NMOS) and 2.2 mV um (PMOS) over
sqrt(WL). Two mechanisms in the driver turn these into phase.

- A gain stage whose output pole sits near f_lo turns a change of its output
  conductance against its load into phase, at about sin(2 phi)/2 rad for a
  unit change, where phi is the stage's phase lag. Drain conductance at
  L = 0.13 um follows dL strongly.
- The limiting stages (gain stage 3 and the first inverter) turn amplitude
  into delay, about 3 deg/dB in the first design. Gain mismatch ahead of them
  lands in phase through that conversion, and so does the filter's I/Q
  amplitude ratio, which is the main systematic term.

The filter's I/Q amplitude ratio does not keep one sign over the corners. On
the core bench the Q phase is larger than the I phase by about 0.5 dB at tt
and ff_hot, and smaller by 0.1 to 0.3 dB at ss_cold and ss_hot (driver input
figures in_pp of the extracted core runs listed below). A fixed correction
sized from the filter's transfer function (Explicit Analysis of RC Polyphase
Filter for I, Q Signal Generation and Image Rejection, Section IV) would
remove the mean at one corner and add to it at the other, so none was made.

Extraction and unit instances
-----------------------------

Magic's extraction turns each finger of a multi-finger device into its own
instance. The extracted lo_core netlist of ``signoff run
signoff/lo_core.toml`` (commit 0657c08 with ``klu`` in its options,
build/signoff/lo_core/netlists/lo_core.spice) held 836 MOS instances, each
with w equal to one finger's width and pre_layout=0: the 676 fingers of the
schematic's 328 driver instances, and 160 one-finger dummies with gate, drain
and source on a rail. netgen's LVS merges parallel devices and series
resistors before it compares, and reports 440 matched devices. On that
netlist the kit drew dL and dW for each finger, about twice as often as the
schematic, whose repeated units are mostly of two fingers. The layout draws a
device's repeated units side by side in shared rows of fingers (a PMOS of
many units as two halves, layout/lo_core.py), so no drawn boundary marks
where one unit ends; the fingers are separate gates with their own edges.

Up to commit 3d096a0 the sign-off simulated that finger-by-finger netlist.
From the commit that adds layout/join_fingers.py, both configurations sign
off the project's own netlist (their ``extracted`` key, written by ``make
pex``): Magic's extraction as ``signoff extract``
writes it, with the shorted dummies dropped and each group of parallel
fingers joined back into the schematic's devices, with their finger counts
and their share of the extracted source and drain areas and perimeters. The
kit therefore draws its mismatch once for each schematic device on the
extracted core, as in a schematic run, and a device written as repeated unit
instances keeps one draw for each unit. signoff's pex check still extracts
with Magic and holds the project's netlist to the schematic and to Magic's
capacitance; its LVS matches 440 devices and 11 ports, as before.

The two netlists differ in one more way. The kit gives a transistor's outer
fringe capacitance as cfrw = 2e-16/ng (NMOS) and 1e-16/ng (PMOS) in its
sg13g2_moslv_parm.lib, so a finger simulated as a one-finger device carries
the fringe of an isolated device, and ng fingers joined into one device carry
1/ng of it each. In benches/fingers.sp, one PMOS of two 0.5 um fingers
(l = 0.2 um) and the same two fingers as separate devices draw the same DC
current to ten digits, and their drain currents at 2.44 GHz differ by
0.56 deg in phase (0.45 deg for an NMOS of two 1.5 um fingers). With the /ng
taken out of a copy of the kit's parameter file, kept outside the project,
the same deck gave the two forms the same phase to ten digits.
The joined netlist gives each schematic device the fringe that the kit gives
it in a schematic run. The layout draws repeated units as longer rows of
fingers, which the kit would model with a larger ng and less fringe still,
so the joined netlist sits between the finger-by-finger one and the kit's
model of the drawn rows. Magic's as = 0 on fingers that share a source
touches only the shorted dummies, which the joined netlist drops.

On the phase bench at tt and 2.44 GHz (copies of the CI run's deck of
commit bef778d, one with the joined lo_core) the quadrature error moved from
-1.75 to -1.62 deg, driver input 0 from 44.0 to 44.6 mV, and the run took
54 against 152 CPU-seconds. Dropping the shorted dummies alone left the
quadrature error, gate swing and driver input of that run unchanged to the
digits printed.

The split
---------

``make mismatch-split`` (polyphase/split.py, not run by CI) copies the core,
its bench and a scratch configuration into build/signoff/mismatch-split for
each device group, sets the kit's ``mm_ok=0`` on every kit device outside the
group, and runs the core bench (benches/core.sp, schematic) at tt and
2.44 GHz over 20 samples through ``signoff sim``. It writes each group's mean,
sigma and share of the whole variance into split.md and split.csv. A sample
that does not simulate stops the script.

With only some devices drawing, ngspice hands the draws out in netlist order
to the devices that take them, so a group's samples are not the whole run's
draws restricted to that group. Two groups of the same structure, such as
gain stages 1 and 2, therefore read almost the same sample by sample. Each
group's sigma is an estimate of its own share, but the groups' variances need
not add up to the whole.

Split of the first driver
~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m polyphase.split --out build/signoff/driver-split-base -j 4``, on
the driver of commit f5f9d73 (schematic, core bench, tt, 2.44 GHz, 20
samples). The power-down devices were not split out in this run.

.. list-table::
   :header-rows: 1

   * - Group with its mismatch on
     - Mean (deg)
     - Sigma (deg)
     - Share of the variance
   * - all devices
     - -1.274
     - 2.794
     - 1.00
   * - filter
     - -1.239
     - 0.049
     - 0.00
   * - gain stage 1
     - -1.096
     - 0.808
     - 0.08
   * - gain stage 2
     - -1.087
     - 0.836
     - 0.09
   * - gain stage 3
     - -1.162
     - 0.575
     - 0.04
   * - first inverter and replica
     - -1.267
     - 0.750
     - 0.07
   * - output inverters
     - -1.076
     - 0.881
     - 0.10
   * - driver passives
     - -1.187
     - 0.060
     - 0.00
   * - bench devices
     - -1.249
     - 0.044
     - 0.00

The design margin ``|mean| + 3.78 sigma`` is 11.8 deg on this bench. Every
driver device then was a single instance of 2 to 22 fingers, so each drew
one dL and one dW, and the groups' root sum of squares (1.74 deg) is well
below the whole (2.79 deg).

Attempt 1: longer current sources, unit instances, a stronger first inverter
----------------------------------------------------------------------------

Commit 80dd054. The change, device by device (each driver):

- Gain stages 1 and 2: the PMOS current source went from one 4 um, L 0.13 um
  device of 2 fingers to 12 units of 1 um, L 0.2 um, 2 fingers (12 um,
  160 uA). Its output conductance falls with the longer length, and its
  current spread from 2.3% to 1%. The NMOS stays 3 um at L 0.13 um, as two
  units.
- Gain stage 3: PMOS 9 units of 2 um at L 0.2 um (18 um), NMOS 9 um of 6
  fingers at L 0.13 um.
- First inverter: PMOS 12 units of 1 um, 2 fingers, at L 0.13 um; NMOS 7.5 um
  of 4 fingers at L 0.16 um, which halves the spread that its threshold gives
  the falling edge. Its coupling capacitor doubled to 200 fF, and the
  trip-point replica became a twelfth of the inverter at its lengths.
- Output inverters: the PMOS devices became units of 2 fingers (8 of 2 um and
  11 of 4 um), at the same total widths.
- Power-down: each gain stage output is held low and the first inverter's
  input high while EN is low (the wake and sleep part below).

Split (``python3 -m polyphase.split --out build/signoff/driver-split-a1 -j 4
--group ...``, schematic, core bench, tt, 2.44 GHz, 20 samples; the filter,
passive, power-down and bench groups carried under 0.07 deg before and were
not run again):

.. list-table::
   :header-rows: 1

   * - Group with its mismatch on
     - Mean (deg)
     - Sigma (deg)
     - Share of the variance
   * - all devices
     - -1.352
     - 0.737
     - 1.00
   * - gain stage 1
     - -1.528
     - 0.232
     - 0.10
   * - gain stage 2
     - -1.527
     - 0.227
     - 0.09
   * - gain stage 3
     - -1.503
     - 0.261
     - 0.13
   * - first inverter and replica
     - -1.550
     - 0.176
     - 0.06
   * - output inverters
     - -1.536
     - 0.294
     - 0.16

The sigma fell from 2.79 to 0.74 deg and the design margin from 11.8 to
4.1 deg on this bench, which still misses 3 deg. The cost is power: the
whole circuit draws 12.81 mW at tt on the schematic (``signoff sim
signoff/iq_downmixer.toml power --corner tt``, build/signoff/driver-power)
and 12.997 mW with the extracted core (the same command with the layout key,
build/signoff/lead-power-ext), against 11.3 mW before and the specification's
13 mW.

On the drawn core the systematic part grew. The extracted core bench (``signoff
run signoff/lo_core.toml``, build/signoff/lo_core, copied to
build/signoff/lead-lo_core-run1) reads -1.80 to -1.83 deg at tt, +1.04 to
+1.55 deg at ss_cold, +1.31 to +1.76 deg at ss_hot and -1.36 to -1.41 deg at
ff_hot over 2.40 to 2.48 GHz. On the schematic the same bench reads -1.44
to -1.45 deg at tt, +0.93 to +1.28 deg at ss_cold, +0.83 to +1.25 deg at
ss_hot and -1.39 to -1.45 deg at ff_hot (``signoff sim signoff/lo_core.toml
core --schematic``, working tree with the bench's 2 ps step,
build/signoff/lead-core-sch).
The rails' wiring capacitance on the gain stages' nodes lowers the driver
inputs and so raises the conversion of the filter's amplitude ratio (see the
note on the driver drawing in doc/failures/).

Attempt 2: gain-stage NMOS at L = 0.3 um
----------------------------------------

Starting from attempt 1, the gain stages' NMOS went to units of 1.6 um at
L = 0.3 um, 2 fingers (two units in stages 1 and 2, three in stage 3), and
the inverters' NMOS were split into units of 2 fingers at their widths and
lengths. In a DC table at a gate voltage of 0.6 V the NMOS current is flat in
L at 0.3 um (0.03% per 2 nm against 2.4% at 0.13 um), and it carries 1.9
times the current per um there, so half the width keeps the gate voltage and
area.

The change made things worse. The gain stages lost gain, so the
amplitude-to-phase conversion rose from 3.3 to 3.7 deg/dB (one driver fed
55 mV through 550 ohm, a scratch bench on the schematic at tt), and the self
biased NMOS kept a phase sensitivity of 0.09 to 0.11 deg per 2 nm of dL,
which does not come through the current at a fixed gate voltage.

Attempt 3: gain-stage PMOS at L = 0.3 um
----------------------------------------

Starting from attempt 1, every unit of the gain stages' PMOS went from
L = 0.2 um to 0.3 um and 1.25 times its width (1.25 um in stages 1 and 2,
2.5 um in stage 3), which keeps the stage currents. The current's length
sensitivity falls from 0.57% to 0.40% per 2 nm, the gate area grows 1.9
times, and the conversion on the scratch bench fell from 3.32 to 2.97 deg/dB.
The larger gates lower the driver inputs by about 0.17 dB and the driver
loops' margins by 5 to 7 deg.

Figures of the three attempts, all on the schematic: the all-devices split
(``python3 -m polyphase.split --group "all devices"``, core bench, tt,
2.44 GHz, 20 samples), the core bench at each corner (``signoff sim
signoff/lo_core.toml core --corner C --schematic``), the whole circuit's
active power (``signoff sim signoff/iq_downmixer.toml power --corner tt
--schematic``) and the loop bench (attempt 1 from ``signoff sim
signoff/iq_downmixer.toml loop --schematic`` at commit 0657c08). Each attempt ran on a copy of commit
0657c08 with its own driver netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - Mean, all devices (deg)
     - -1.352
     - -1.691
     - -1.206
   * - Sigma, all devices (deg)
     - 0.737
     - 0.773
     - 0.695
   * - ``|mean| + 3.78 sigma`` (deg)
     - 4.14
     - 4.61
     - 3.83
   * - Core, tt, 2.40 / 2.44 / 2.48 GHz (deg)
     - -1.44 / -1.45 / -1.45
     - -1.64 / -1.64 / -1.64
     - -1.25 / -1.26 / -1.27
   * - Core, ss_cold (deg)
     - +1.28 / +1.10 / +0.93
     - +1.91 / +1.69 / +1.47
     - +1.60 / +1.44 / +1.28
   * - Core, ss_hot (deg)
     - +0.83 / +1.03 / +1.25
     - +1.34 / +1.60 / +1.78
     - +1.12 / +1.42 / +1.69
   * - Core, ff_hot (deg)
     - -1.39 / -1.43 / -1.45
     - -1.29 / -1.30 / -1.31
     - -0.97 / -1.00 / -1.04
   * - Active power, tt (mW, at most 13)
     - 12.81
     - 12.97
     - 12.87
   * - Loop margin, ss_cold / ff_hot (deg, at least 60)
     - 84.0 / 80.0
     - 89.3 / 83.0
     - 82.1 / 77.0

With only gain stage 3's mismatch on, attempt 3 gave a sigma of 0.225 deg
against 0.261 in attempt 1. Every attempt misses 3 deg. The mean at tt is the
filter's I/Q amplitude ratio of about 0.44 dB times about 3 deg/dB, and
neither factor moved by more than a tenth under any sizing tried. A sigma of
0.47 deg would be needed, about half today's variance, which by area scaling
is twice the gate area and current in every stage, while the circuit already
runs within 0.2 mW of the power limit. Attempt 3 was not carried into the
drawing: it misses too, its filter_hd3, wake and extracted figures were not
run, and its larger PMOS gates slow the bias lines that the wake depends on.

Meeting the margin needs a change of topology, which is not built. One
candidate is a quadrature-correction loop: a detector of the overlap of LO0
and LO90 against a replica at 50%, and an integrator that trims the first
inverter's trip bias of the 90 and 270 drivers against the 0 and 180 drivers.
Another is weak cross-coupling of the I and Q chains at the stage 3 outputs.
Neither was simulated, and either would first go to a design review.


The drawn design
----------------

The drawn core carries attempt 1 with four changes made for the wake, not
for matching: the PMOS gate resistors at 100 kohm in place of 200 kohm, the
first inverter's coupling capacitor at 150 fF in place of 200 fF, a 4 um
pull-up on that inverter's input in power-down, and a 2 um NMOS in the pd
inverter (doc/failures/lo-driver-wake.md).
The smaller coupling capacitor passes less of stage 3's swing to the first
inverter, which is already driven far beyond its trip point.

The row on the extracted core
-----------------------------

The row runs in ``signoff run signoff/iq_downmixer.toml`` on the extracted
core of the drawn design, 20 samples at tt at each of the three frequencies.
The CI run of commit bef778d on a clean clone gave, read from its run folders:

.. list-table::
   :header-rows: 1

   * - LO
     - Samples
     - Mean (deg)
     - Sigma (deg)
     - Mean +/- 3 sigma (deg)
     - abs(mean) + 3.78 sigma (deg)
   * - 2.40 GHz
     - 20
     - -1.88
     - 0.64
     - -3.79 to +0.03
     - 4.29
   * - 2.44 GHz
     - 20
     - -1.89
     - 0.65
     - -3.86 to +0.07
     - 4.37
   * - 2.48 GHz
     - 20
     - -1.90
     - 0.67
     - -3.91 to +0.10
     - 4.43

The CI run of commit 785abb2 had read -1.66 to -1.67 deg of mean and 0.56 to
0.58 deg of sigma. The nominal tt figures of the two runs agree within
0.03 deg, so the difference is in the samples. ngspice draws the kit's
mismatch in the order that the netlist expands, and the six devices added to
bias_enable for the power-down order (doc/failures/lo-driver-wake.md) moved
every later draw, so the 20 samples are not the same 20 circuits. Twenty
samples fix the mean only to about 0.15 deg and sigma to about 16%.

The sigma on the extracted core is smaller than on the schematic core bench
(0.74 deg), because the extraction gives each finger its own length and
width draw, while the mean is larger, because the drawn wiring lowers the
driver inputs.

On the joined netlist
---------------------

Both configurations now sign off the netlist of layout/join_fingers.py
(Extraction and unit instances, above), in which the kit draws mismatch
once for each schematic device and each device carries the fringe
capacitance that the kit gives it. ``signoff sim signoff/iq_downmixer.toml
phase --corner tt`` on the working tree of that change, and again the CI run
of commit 4a46f19 on a clean clone, gave, from the row's printed bounds (mean
and sigma derived from them):

.. list-table::
   :header-rows: 1

   * - LO
     - Samples
     - Mean (deg)
     - Sigma (deg)
     - Mean +/- 3 sigma (deg)
     - abs(mean) + 3.78 sigma (deg)
   * - 2.40 GHz
     - 20
     - -1.39
     - 0.55
     - -3.04 to +0.26
     - 3.47
   * - 2.44 GHz
     - 20
     - -1.35
     - 0.56
     - -3.03 to +0.32
     - 3.46
   * - 2.48 GHz
     - 20
     - -1.32
     - 0.56
     - -3.01 to +0.37
     - 3.45

The CI run of commit ed12482, whose benches integrate with the trapezoidal
rule (benches/README.md, Run time, attempt 4), read -3.04 to +0.25 deg,
-3.03 to +0.30 deg and -3.01 to +0.36 deg at the three frequencies.

The nominal runs of the same command read -1.67, -1.62 and -1.58 deg; the
mean of twenty samples sits 0.3 deg above them, more than its own
uncertainty of about 0.12 deg. The row is still missed, by 0.01 to 0.04 deg
at its lower bound and by about 0.45 deg against the design margin of
finding 8 of the design review (abs(mean) + 3.78 sigma within 3 deg). It
stays open with these figures in signoff/pending, after the three recorded
attempts; it is not attempted again before the rest of the specification is
built.
