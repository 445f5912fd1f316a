# ppf2: quadrature error from capacitance along the rsil resistors

**Seen.** The first ppf2 drew each 1 kohm resistor as one rsil device. The kit
model puts the resistor's substrate capacitance (about 19 fF for 1 um by
136 um) at its two ends, and an AC run of the filter then showed under 0.05 deg
of quadrature error at every corner. With each resistor split into five series
units, so that the capacitance is spread along it, the same run (ideal 0.3 V
drive behind 150 ohm a side, 20 fF on each output, 2.40 to 2.48 GHz) gave
1.5 to 1.7 deg at ss_hot and -0.8 deg at ss_cold.

**Cause.** The spread capacitance makes the resistor's transfer admittance lag
by about wRCp/6, 3.7 deg at ss_hot. The capacitor branch has no such lag, so the
outputs are no longer exactly 90 deg apart. The error grows with the RC product
and changes sign across the corners.

**Fix.** A short rsil in series with each filter capacitor lags that branch by
wRsC. With Rs C = R Cp / 6 (33 ohm in the first section, 63 ohm in the second)
both lags scale with frequency and with the rsil spread, and the error stays
under 0.1 deg at tt, ss_cold, ss_hot and ff_hot (bench ppf2, schematic). Each
resistor stays modelled as five units, which is also how it will be drawn.
