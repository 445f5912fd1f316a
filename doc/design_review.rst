Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked
concrete cases through it by hand. A second reading of the plan and the
specification added three more cases (A1 to A3 below), each of which was then
run on the shortest bench that shows it. Every case is kept here with the run
or test that covers it. Figures named here come from schematic runs of
``signoff sim`` or ``signoff run`` on ``signoff/iq_downmixer.toml``; none is
from an extracted layout yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - tt and ss_cold, 0.4 V EMF: a resistively loaded pair swinging 0.40 to
       0.46 V into a 300 ohm filter gives HD3 of -38 to -50 dBc, which is 0.5 to
       1.4 deg of phase error against 0.4 budgeted.
     - blocks phase_band_mismatch
     - Filter driven at 0.3 V peak differential, R of 1 kohm, C1 94.7 fF and C2
       49.4 fF, no load capacitor on the buffer. The buffer tail was raised to
       4.5 mA to reach -50 dBc at the slow corners.
     - Row ``filter_hd3`` (phase bench, every corner and LO frequency);
       ``buffer`` bench at every corner and at the crossings.
   * - 2
     - ss_cold: Vtn + abs(Vtp) is above the supply, so a self-biased inverter
       sits below threshold and the chain does not switch, while a linear
       filter still shows 90 deg.
     - blocks phase, gain, wake and start-up rows
     - Gain stages with a vbp-mirrored PMOS and an rhigh self-biased NMOS.
       Three gain stages and three inverters were needed for full swing at
       ss_cold. The phase figure comes from gate crossings, so a chain that
       does not switch fails.
     - ``loop`` bench prints the first-stage gain at f_lo at every corner; rows
       ``gate_swing`` and ``phase_band``; the measurement's tests of gates
       that do not switch.
   * - 3
     - ff_hot, EN low, LO driven: the reference current kept flowing into its
       diode draws 25 times the 2 uA limit, and a bench returning IBIAS to
       ground hides it.
     - blocks power_down_current
     - A PMOS switch opens the IBIAS path in power-down. The benches feed IBIAS
       from a PMOS mirror on VDD, so the figure counts it.
     - ``pdown`` bench at every corner prints idd_ua and the IBIAS pin current.
   * - 4
     - tt: the two quads share the RF node behind 50 ohm a side, so an LO phase
       error reaches the IF as k p with k of 1.3 to 1.4, and a model of the LO
       path alone reads image rejection 2 to 3 dB high.
     - blocks model_agreement
     - The model carries the shared-source switched network, k = 1 +
       (4/pi) Rs / (Rs + Rsw), with the switch's on resistance from the
       model bench's port deck at the same corner and sample (70.9 to 75.4
       ohm at tt, so k is about 1.53).
     - tests/test_model.py: no source impedance gives k = 1, and 150 ohm
       switches behind 50 ohm a side at 1.5 deg give 35.26 dB. Row
       model_agreement at its two samples.
   * - 5
     - tt: leaving the buffer's third harmonic out of the model moves its image
       rejection by 3 to 4 dB.
     - blocks model_agreement
     - The model takes the complex a3/a1 at the filter input from the
       whole-circuit run of the same sample, passes it through the loaded
       cascade at f and 3f and the drivers' gain at 3f, and shifts the
       limiters' crossings by it.
     - tests/test_model.py: the crossing rule gives 0.362 deg at -50 dBc and
       0.723 deg at -44 dBc, the kit's filter 0.335 and 0.669 deg. The model
       bench prints model_irr_no_harmonic_db beside model_irr_db: 33.66
       against 33.60 dB at tt, sample 1, because the drivers pass the
       harmonic 19.7 dB down (``signoff sim signoff/iq_downmixer.toml model
       --corner tt``, working tree of commit ee1eb5e).
   * - 6
     - tt, 1 pF coupling: gain at the switch nodes misses 0.6 to 1.9 dB lost
       between the RF pins and the switches.
     - misreports gain_band
     - Gain is taken from the pins. The coupling capacitors are 8.5 pF a side,
       because the switch node is held by the IF capacitors and 4 pF still lost
       0.47 dB.
     - ``irr`` bench prints gain_db from the pins, gain_switch_db and their
       difference, coupling_loss_db.
   * - 7
     - tt: 0.4 V at the filter gives 101 to 106 mV per phase with the drivers'
       load, not the unloaded 112.6 mV.
     - costs margin
     - Levels budgeted from the loaded filter.
     - ``phase`` bench prints the amplitude at each driver input.
   * - 8
     - 20 fixed-seed samples estimate sigma within about 16%, so a design
       meeting the 3 deg row on a linear sum fails it by the seed set alone
       about 8% of the time.
     - costs margin
     - Random shares summed in quadrature, and mean plus 1.26 times the
       3-sigma figure kept under 3 deg.
     - Row ``phase_band_mismatch``, which is not met yet (signoff/pending).
       The mismatch work that brings the drivers into this budget is still to
       come.
   * - 9
     - A 1.1 us start-up transient at four corners costs 210 to 235
       CPU-minutes against 160.
     - minor
     - Every bench records its simulated length, step and CPU time at ss_hot.
       The start-up bench ramps the supply in 50 ns and runs 352 ns.
     - benches/README.md, from one timing run of each bench at ss_hot.
   * - A1
     - ss_hot: capacitance spread along each rsil lags its transfer admittance
       by wRCp/6, which breaks the filter's exact quadrature by 1.5 to 1.7 deg
       (-0.8 deg at ss_cold). A resistor model with the capacitance at its
       ends shows none of it.
     - blocks phase_band on the budget
     - Each resistor is simulated as five series rsil units. A short rsil in
       series with each capacitor (33 and 63 ohm) lags that branch by the same
       amount, which leaves under 0.1 deg at every corner.
     - Row ``ppf2_quadrature`` (ppf2 bench, every corner).
   * - A2
     - The locked corners leave out fast and hot at low supply, and passives
       against transistors (slow and cold with high passives, slow and hot
       with low passives, fast and hot with high passives).
     - a gap in the runs; the predicted HD3 rise at ss_cold with high
       passives did not appear (-52.4 dBc against -50.8 dBc at ss_cold,
       both from the buffer bench)
     - One-time runs of every block bench and the phase bench at six
       crossings. Every row they feed was met there.
     - ``make crossings``, recorded in doc/crossings.rst.
   * - A3
     - The LO input range of 0.3 to 0.6 V EMF is never simulated: at 0.3 V a
       driver gets about 37 mV, and at 0.6 V the buffer's HD3 rises by 7 dB or
       more.
     - could pass sign-off and fail inside the input range
     - The phase bench runs at both ends of the range at every corner. The
       buffer's HD3 at 0.6 V is -37.6 dBc at ss_hot (buffer bench), well over
       the -50 dBc it is held to at 0.4 V, but the phase error there stays
       inside 3 deg (1.87 deg at worst in the signoff run).
     - Rows ``phase_lo_range`` and ``gate_swing_lo_range`` (phase_range bench,
       every corner, 2.40 and 2.48 GHz).

Two points were raised without a worked failing case. Leakage of the drivers'
large output PMOS devices at ff_hot was estimated at 0.7 to 1.7 uA; the
``pdown`` bench reads 1.35 uA for the whole circuit there in the signoff run.
The first stage's bias-current mismatch was estimated at 2 to 3 deg 3-sigma;
the 20 mismatch samples of the signoff run give a sigma of 2.1 deg in the
whole chain's quadrature error, which is the open phase_band_mismatch row.

Second review: the matched, drawn core
--------------------------------------

A second reviewer read the specification, the plan for the driver redesign,
the drawn core and the model, and the project as it had landed, and worked six
cases through them. They are kept here with the mechanism that sets the
drivers' spread and a short-sleep case found after the core landed (S1),
each with the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - tt, one seed: the model's transistor figure comes from the irr deck
       and its driver skew from a driver-only deck at the same seed. ngspice
       draws the kit's values in netlist order, so the two decks draw
       different devices, and at 2.1 deg sigma the model sees another
       sample by several dB.
     - blocks model_agreement
     - Every input that depends on the sample comes from the model bench's
       own run of benches/irr.sp at that seed, assembled as signoff
       assembles the irr bench, with the cells in the irr bench's order.
       The irr deck writes the filter outputs, the gates and the filter
       input for it.
     - Row model_agreement: +0.35 and +1.48 dB at the two samples (model
       bench, ``signoff sim signoff/iq_downmixer.toml model --corner tt``,
       working tree of commit ee1eb5e). polyphase/model_bench.py checks the
       cells' order at run time.
   * - R2
     - Once lo_core has its layout key, every bench simulates Magic's flat
       extraction. A circuit fault written in ip/ppf2.sp leaves the GDS and
       so the simulated netlist unchanged, and nothing fails. A layout fault
       run cannot probe the filter outputs unless they are labelled in the
       top cell.
     - blocks the circuit faults
     - One circuit fault sits in bias_enable, which stays schematic, and
       needs no build. The other, the filter's Q+ input tied to I- in place
       of the common mode, changes layout/lo_core.py and ip/lo_core.sp
       together and is rebuilt with ``make pex``. The layout
       fault changes layout/lo_core.py and is rebuilt with ``make gds``.
       Every port and the four filter outputs o0 to o270 are labelled on
       metal in the top cell. The model reads the filter from the simulated
       netlist by connectivity.
     - The [[fault]] entries of signoff/iq_downmixer.toml (power_down_current,
       and model_irr_nominal for the filter fault) and signoff/lo_core.toml
       (lvs), run by CI; tests/test_model.py reads the filter from an
       extracted-form netlist and from the filter fault's miswiring. A first
       filter fault, section 2 capacitors fed from the wrong neighbouring
       phase, left the I drivers too little to switch, so the model bench
       stopped and signoff did not count the row as moved from pass to fail
       (CI run of commit 8891979). On a copy of commit
       0657c08 with the layout fault applied, ``signoff run
       signoff/lo_core.toml --only lvs`` failed with 99 nets in the layout
       against 87 in the schematic.
   * - R3
     - CI after both issues: 146 CPU-minutes of schematic runs, plus
       core_phase_band at 12 points, the model's runs, the faults, DRC, LVS
       and extraction, come to about 208 CPU-minutes before the extracted
       core slows the whole-circuit runs.
     - costs the CI budget
     - The core bench runs one transient at the nominal level, with
       trapezoidal steps of 4 ps. The faults aim at short benches (pdown)
       and at LVS. ``klu`` is in both configurations' options, since the
       extracted filter's mesh of coupling capacitors makes the default
       solver fill in.
     - benches/README.md. Magic's extraction holds 836 MOS instances, one
       per finger, and one extracted phase run at ss_hot took 235
       CPU-seconds against 89 on the schematic of the same driver
       (``signoff sim signoff/iq_downmixer.toml phase --corner ss_hot --at
       f_lo=2.44e9``, working tree at commit 0657c08, with and without
       ``--schematic``); the CI run of commit bef778d did not finish within
       two hours. Both configurations now sign off the netlist of
       layout/join_fingers.py, which joins each schematic device's fingers
       into one transistor (328 instances, doc/mismatch.rst), and the same
       run at 2.48 GHz takes 49 CPU-seconds. The CI run of commit 4a46f19
       took 56 minutes on 8 cores and 404 CPU-minutes. The wake, start-up
       and irr benches then took looser tolerances where their figures
       allow it, and the model bench added its two mismatch samples: the
       CI run of commit 2e07893 took 77 minutes on 8 cores and 510
       CPU-minutes, and that of commit 7e127ca 118 minutes and 776
       CPU-minutes on a machine that ran the same irr deck about 1.9 times
       slower, too long for the machine that lands a stop. The transient
       benches then took trapezoidal integration at longer steps than
       Gear's, and the CI run of commit ed12482 took 74 minutes and 490
       CPU-minutes on a machine about as slow. Not met after four recorded attempts
       (benches/README.md, Run time; signoff/pending).
   * - R4
     - tt: if the model's draws vary only rsil and cap_cmim, its 5th
       percentile comes out near 35 dB, while the drivers' spread puts the
       transistors' own far lower, and a run without samples has no
       mismatch models to measure that spread.
     - misreports model_irr_yield and the datasheet's yield
     - The yield row runs on two mismatch samples at tt. In each, the model
       bench measures the drivers' random phase on 16 drivers of four
       extracted cores and draws each driver's phase with that sigma, on
       top of the kit's rsil and cap_cmim mismatch.
     - tests/test_model.py: the draws widen as the drivers' sigma grows.
       Stretch row model_irr_yield: 29.1 and 31.5 dB at the two samples,
       with driver sigmas of 0.56 and 0.57 deg, against 32.7 dB with the
       filter's spread alone (same runs as R1).
   * - R5
     - ss_cold, 2.48 GHz: raising the driver input from 57 to 70 mV through
       the buffer costs 1.8 dB more drive, while filter_hd3 has 0.4 dB of
       margin there and the third harmonic grows 2 to 3.5 dB per dB.
     - fails a met row if taken
     - The buffer's drive was left as it was. The drivers were made less
       sensitive to their input level instead (doc/mismatch.rst).
     - Row filter_hd3 and the driver input figures of the phase bench, at
       every corner in CI.
   * - R6
     - ss_hot, EN high 250 ns and low 300 ns, three times: the second and
       third wakes drove all four mixer gates high together for 6.7 ns, while
       the first wake from the operating point did not. After EN fell the
       supply current took about 300 ns to reach 0.35 uA.
     - a wake that depends on history
     - Every driver node has a level in power-down: each gain stage output
       is pulled low, which takes its NMOS gate with it through the rhigh,
       the first inverter's input is pulled high by a 4 um PMOS, the trip
       line is lifted to vdd and the PMOS gates follow vbp to vdd.
       Smaller time constants on the PMOS gates and the first inverter's
       input keep the wake fast (doc/failures/lo-driver-wake.md).
     - The wake bench wakes, sleeps 210 ns and wakes again at every corner.
       Rows wake_all_high (all four gates high together, 0 ns) and
       sleep_current (200 ns after EN falls, at most 2 uA), and wake_time on
       the worse wake, all in CI. Going into power-down the stages' shut-down
       kicked the first inverters' inputs below their trip point at once.
       The bias now shuts down about 2 ns after pd, the pd and vbp rings of
       the drawn core no longer run side by side, and a stronger pd inverter
       turns the input pull-ups on first (doc/failures/lo-driver-wake.md).
       On Magic's finger-by-finger netlist wake_time failed at ss_hot
       (217 ns); on the joined netlist it reads 117.7 ns there in the CI
       run of commit 4a46f19 (doc/failures/lo-driver-wake.md).
   * - M1
     - tt, 20 mismatch samples of the first driver: sigma 2.8 deg on the
       core bench, because the kit draws dL and dW once per instance, the
       gain stages' output conductance at L = 0.13 um follows dL, and the
       limiting stages turn the resulting gain spread into delay.
     - blocks phase_band_mismatch
     - Current sources at L = 0.2 um, devices as repeated units, a stronger
       first inverter (doc/mismatch.rst, attempt 1).
     - ``make mismatch-split``; row phase_band_mismatch, which is still open
       (signoff/pending).
   * - S1
     - tt and ss_hot, EN low 15 ns: all four gates go high together early in
       the next wake.
     - all eight switches on
     - None in the circuit. The datasheet asks for EN low at least 210 ns.
     - Row wake_all_high, after a 210 ns sleep.
