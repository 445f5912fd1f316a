# lo_driver: no switching at the low end of the LO range on the drawn core

## Seen

In the CI run of commit 785abb2 (phase_range bench, extracted core), at
0.3 V LO EMF the drivers received 37 to 38 mV peak at ss_cold and 33 to
34 mV at ss_hot and did not switch fully: the smallest gate swing was 0.83
and 0.19 of vdd at ss_cold (2.40 and 2.48 GHz) and 0.37 and 0.04 at ss_hot,
against 0.9. No quadrature error could be measured at those points, so
phase_lo_range and gate_swing_lo_range fail there. At tt and ff_hot, and at
0.6 V EMF at every corner, both rows hold. On the schematic of the first
driver both rows were met at every corner (commit 9685062).

## Cause

The drawn drivers' wiring capacitance to the rails, 2.6 to 4.7 fF on each
gain stage node (doc/failures/lo-driver-layout-coupling.md), lowers each
stage's gain at 2.44 GHz: on the extracted core at ss_hot the stage swings
are about a third smaller than on the schematic, so the chain's gain no
longer reaches full swing from a third less input.

## Fix

Not made. More gain ahead of the first inverter, or less capacitance on the
gain stages' nodes, is needed at the slow corners; both cost power, which
stood at 12.99 mW against 13 mW at tt. Both rows stood in signoff/pending
until the cause below was found; no circuit change was needed.

## Cause found later

Most of the lost gain was the netlist's, not the wiring's. On Magic's
extraction every gate finger was a transistor of its own, and the kit's
model gives a transistor's outer fringe capacitance as cfrw/ng, so each
finger carried the fringe of an isolated one-finger device, up to ng times
what the kit gives the schematic's devices (doc/mismatch.rst, Extraction
and unit instances). On the netlist of layout/join_fingers.py, which both
configurations now sign off, the drivers still receive 37 to 38 mV at
ss_cold and 33 to 34 mV at ss_hot at 0.3 V EMF, and switch fully: the
smallest gate swing is 1.13 of vdd at ss_cold and 1.08 at ss_hot, and the
quadrature error at 0.3 V EMF is +1.07 to +1.56 deg at ss_cold and +1.53 to
+2.22 deg at ss_hot (`signoff sim signoff/iq_downmixer.toml phase_range
--corner ss_cold,ss_hot --samples 0`, working tree of this change). Both
rows hold at tt and ff_hot too (the same command at those corners), the CI
run of commit 4a46f19 read the same figures, and both rows have left
signoff/pending.

