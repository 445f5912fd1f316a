# lo_driver: all four gates high after a short sleep

## Seen

The wake bench sleeps 210 ns between its two wakes, and there the four gates
are never high together. Copies of the wake deck on the joined extracted core,
with EN low for 15 ns in place of 210 ns, drove all four gates high together
early in the next wake at tt and ss_hot. With EN through a kit sg13g2_buf_2,
a 15 ns sleep failed at tt, ss_cold, ss_hot and ff_hot, and a 40 ns sleep at
ss_hot. An 80 ns sleep at ss_hot and a 220 ns sleep at every corner did not
fail. wake_time held after the short sleep. No bench of the project runs a
sleep other than 210 ns.

## Cause

A short sleep does not bring the driver back to its long-sleep state. The
PMOS gate bias (100 kohm with about 95 fF) and the AC-coupled nodes keep their
charge. On the next wake stage 3 falls from the supply to ground while vbp and
the PMOS gates are still settling, and through the 150 fF coupling capacitor
it kicks the first inverter's input below its trip point in all four drivers
at once. While that lasts, all eight switches are on, so RF_P and RF_N are
joined and the four IF nodes are tied together.

## Fix

No change to the circuit. The datasheet asks for EN low for at least 210 ns,
the sleep that the wake bench runs at every corner (row wake_all_high), and
gives shorter sleeps as failing.
