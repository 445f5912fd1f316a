Crossing runs
=============

The four sign-off corners do not reach every crossing of the supply,
temperature and passive ranges. Each block bench, and the phase bench of the
whole circuit, was run once at the six crossings below with ``make crossings``
(configuration benches/crossings.toml, schematic with wire-load estimates, no
mismatch, commit 9685062). CI does not run them. The figures were read from
each run's log.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - low
   * - ss_hot_high_vdd
     - ss
     - 1.32 V
     - 85 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.08 V
     - 85 C
     - low
   * - ss_cold_high_rc
     - ss
     - 1.08 V
     - -40 C
     - high
   * - ss_hot_low_rc
     - ss
     - 1.08 V
     - 85 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.32 V
     - 85 C
     - high

Every row that these benches feed was met at every crossing: the filter's own
quadrature (``ppf2_quadrature``, under 0.09 deg), the driver loop's phase
margin (80.3 deg or more), the third harmonic at the filter input
(``filter_hd3``, -52.3 dBc at worst, at ss_cold_high_rc), full gate swing, and
the whole circuit's quadrature error (``phase_band``, 0.8 to 1.7 deg in
magnitude). The stretch row of 1.5 deg was missed at ss_cold_high_rc
(-1.56 deg) and ss_hot_low_rc (-1.70 deg).

.. list-table:: Block figures at the crossings (0.4 V LO EMF unless noted)
   :header-rows: 1

   * - Figure
     - ff_cold
     - ss_hot_high_vdd
     - ff_hot_low_vdd
     - ss_cold_high_rc
     - ss_hot_low_rc
     - ff_hot_high_rc
   * - buffer HD3, dBc
     - -59.7
     - -59.6
     - -54.4
     - -52.4
     - -52.6
     - -61.5
   * - buffer peak signal current over side bias
     - 0.47
     - 0.45
     - 0.45
     - 0.52
     - 0.51
     - 0.41
   * - buffer HD3 at 0.6 V EMF, dBc
     - -49.5
     - -49.0
     - -42.9
     - -40.0
     - -41.9
     - -49.8
   * - core phase error, 0.3 V at the filter, deg
     - 0.92
     - 1.07
     - -1.44
     - -1.62
     - -1.63
     - 0.97
   * - core phase error at the low and high drive, deg
     - 1.03, 1.30
     - 1.29, 0.85
     - -1.69, -1.35
     - -2.09, -1.32
     - -2.01, -1.20
     - 1.09, 1.10
   * - core worst 10-90% edge, ps
     - 19.7
     - 29.0
     - 29.2
     - 37.9
     - 40.0
     - 22.8
   * - mixer on-resistance, ohm
     - 47.0
     - 63.3
     - 87.0
     - 127.6
     - 121.9
     - 55.5
   * - mixer gain from the pins, ideal gates, dB
     - -3.50
     - -3.38
     - -3.43
     - -3.33
     - -3.39
     - -3.46

Two block targets of the plan are missed at a crossing, and neither is a row.
The buffer's peak signal current reaches 0.52 of its side bias at
ss_cold_high_rc against the half it was sized for, as it does at ss_cold
(0.56; ``signoff sim signoff/iq_downmixer.toml buffer --corner ss_cold``,
schematic, commit 9a15f8b). The coupling loss of the mixer reaches 0.34 dB at ff_cold against its
0.3 dB share; its gain there is -3.50 dB against the -6 dB row. The slowest
driver edge, 40.0 ps at ss_hot_low_rc, sits on its 40 ps target. Case A2 of
the design review predicted a higher third harmonic with high passives at
ss_cold; the run shows the opposite, -52.4 dBc against -50.8 dBc at the locked
ss_cold corner (the same buffer run at ss_cold), because the higher filter impedance draws less signal current
from the buffer.
