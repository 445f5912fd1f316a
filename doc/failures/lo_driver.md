# lo_driver

## No full swing at ss_cold with two gain stages

The first driver followed the plan: two current-defined gain stages, then an AC-coupled inverter and the output inverter. On the core bench at ss_cold (0.3 V at the filter input, 56 mV peak at the first gates) lo0 rose only to 0.63 V, and at ss_hot the output edges were 81 to 94 ps. Each current-defined stage gives about 3 at 2.44 GHz, because the PMOS runs at the 20 uA/um of the vbp diode and its next stage loads it as heavily as its own drains do, so the two stages reached 0.35 V peak. The inverters add almost nothing at ss corners with a sine at their input (gain near 1 at 2.44 GHz in the inverter table). A third gain stage and a third inverter were added: the gates now swing rail to rail from 45 mV peak at the driver input at ss_cold, with 35 to 40 ps edges at ss_cold and ss_hot.

## First inverter's own rhigh loop with no phase margin

The first inverter was self-biased through rhigh from its output. The loop's return ratio at tt crossed unity with -190 deg of phase, and at ss_cold the core bench showed its bias wandering over several nanoseconds with lo0 stuck between 0.88 V and 1.12 V. The loop holds the second inverter at its trip point as well, and that stage's Miller capacitance puts a second pole near 50 to 90 MHz under a loop gain of 16. The first inverter now takes its bias through rhigh from a replica inverter of the same P/N ratio, which has no loop through the signal path.

## PMOS gate corner inside the loop band

With 100 kohm from vbp to each PMOS gate (a 26 MHz corner with the 60 fF coupling capacitor), the second stage's self-bias loop had 64 deg of margin at tt, and less than 40 deg when the NMOS feedback resistors were staggered. Between that corner and the NMOS loop's 100 MHz crossing the PMOS gate changes from held to following the previous stage, whose own loop then joins the second stage's. The PMOS gate resistors were raised to 200 kohm (12 MHz), which gives 81 to 86 deg on all three loops at tt, ss_cold, ss_hot and ff_hot (bench loop).

## Phase error from amplitude-to-phase conversion and mismatch (open)

On the core bench (schematic, 2.44 GHz, 0.3 V at the filter input) the gates are -1.4 deg out of quadrature at tt and +1.1 and +1.2 deg at ss_cold and ss_hot, although the filter outputs themselves were within 0.03 deg of quadrature at tt. The filter's I and Q phases differ by 0.36 to 0.44 dB in amplitude, and the driver turns amplitude into delay at about 3 deg/dB (1.3 to 1.6 deg for a 0.45 dB step on a driver pair bench at tt). The delay shift comes from the stages that see a large sine and limit it: gain stage 3 and the first inverter each add 0.6 to 0.9 deg, the linear stages under 0.1 deg. Doubling every device and current did not reduce it. A 20-sample mismatch run of the same bench at tt gave a mean of -1.44 deg and a sigma of 3.0 deg, so mean and 3 sigma span -10.5 to +7.6 deg. Gain mismatch in the gain stages reaches the phase through the same conversion. Per driver, the sigma splits into 1.1 deg from gain stage 1, 1.2 from stage 2, 0.8 from stage 3, 1.1 from the first inverter and its replica, 0.6 from the two output inverters, and under 0.1 from the resistors and capacitors. About 60% of the variance comes from the kit's random length and width offsets, which are drawn once per instance whatever its finger count. This is not fixed in the first cut.
