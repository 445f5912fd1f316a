# lo_driver: slow wake and a common kick into power-down

## Seen

The driver of the first matching attempt (doc/mismatch.rst, attempt 1) woke
slower than the driver before it. On the wake bench at ss_hot the first wake
took 135.4 ns on the schematic (`signoff sim signoff/iq_downmixer.toml wake
--corner ss_hot --schematic`, commit 6719a0f), against 102.7 ns before the
change, and 225.6 ns with the extracted core (a copy of the deck that the
same command wrote without `--schematic`, run at a 4 ps step), which breaks
the specification's 200 ns. In the same schematic run all four gates were
high together for 2.4 ns, from 0.5 ns after EN fell.

Inner nodes of the 0 deg driver, saved in copies of those decks, showed the
two mechanisms.

## Cause

When the stages start, each stage output swings by most of the supply
before its self-bias settles, and the 60 fF coupling capacitors carry the
swing onto the next stage's PMOS gate, which reached 1.47 V. The PMOS gate
then comes back to vbp through its 200 kohm rhigh, now with about 95 fF of
coupling and gate capacitance on it, since the attempt made the PMOS 4.6
times larger in gate area. The first inverter's input chases stage 3's rising
bias through the 200 fF coupling capacitor and 100 kohm, a 23 ns time
constant, and the inverter does not switch until that input comes within the
stage 3 swing of the trip point. On the extracted core the stage swings are a
third smaller, so the input must come closer, and the wake waits longer.

Going into power-down, the stage 1 pull-down makes stage 2 rise and stage 3
fall through the stages' own gain. Stage 3 kicks the first inverter's input
of every driver below its trip point at once, and the 0.5 um pull-up of that
input needed 1.3 ns to lift it back.

## Fix

The PMOS gate resistors went from 200 to 100 kohm (a 17 MHz corner; the loop
bench reads 76 to 82 deg of margin at the four corners), the first
inverter's coupling capacitor from 200 to 150 fF, and the pull-up of its
input from 0.5 um to 4 um. On the schematic at ss_hot, in copies of the wake
deck at a 10 ps step, the first wake took 113 ns with a 100 fF capacitor
alone, 75 ns with 100 fF and the smaller resistors, 101 ns with 200 fF and
the smaller resistors, and 88.5 ns as built. A 100 fF capacitor was not kept,
because on the extracted core at ss_hot and 2.48 GHz the gates then reached
only 0.965 V of the supply's 1.08 V, short of the core bench's 90% edge
points (`signoff run signoff/lo_core.toml`, working tree); with 150 fF they
reach 1.111 V there (`signoff sim signoff/lo_core.toml core --corner ss_hot
--at f_lo=2.48e9` on a copy of the working tree).

Going into power-down the four gates were high together for 1.3 ns with the
0.5 um pull-up, 0.37 ns with 2 um and none with 4 um when the capacitor was
100 fF (the last in a run that stopped 10 ns after EN fell). With 150 fF and
4 um they still were, for 0.28 ns at ss_hot on the schematic.

## The kick into power-down

The wake bench on the extracted core (`signoff sim signoff/iq_downmixer.toml
wake --corner C`, commit 8fe4d64) read the four gates high together for
0.16 ns at tt and 0.49 ns at ss_cold, 0.7 to 1.3 ns after EN fell. Two causes
were found.

On the schematic, pd rose with the bias shut-down: the reference switch, the
buffer's gate and tail bias and vbp all moved with pd and pdb, so the buffer
and stage currents fell while the drivers' own pdb was still high and the
first inverter inputs had no pull-up. bias_enable now shuts the bias down
from pd_late and pdb_late, about 2 ns behind pd and pdb (a 20 kohm and
100 fF delay and two inverters). On the schematic at ss_hot the four gates
then never rose above 6 mV together after EN fell, against 1.13 V before
(copies of the wake deck with the sleep at 140 ns).

On the extracted core the gates still went high together (0.55 ns at
ss_hot, read from that run's record, which was too short for the bench's own
measurement of the second wake). Inner nets saved in a copy of the extracted deck showed vbp rising
from 0.39 to 0.54 V as pd rose, with pd_late still low. The pd and vbp
rings of lo_core ran side by side and the extraction gave 61 fF between them,
so pd's edge lifted vbp and cut the stage currents of all four drivers at
once. The vdd ring now runs between them (0.14 fF left).

With the rings apart the gates were still high together for 0.54 ns at
ss_hot (wake bench on the extracted core, commit 1eedceb). In that run the
stage pull-downs, which switch with pd, had stage 3 falling while the
drivers' pdb was still halfway, so the square pull-up came too late. In copies
of the extracted deck with the sleep at 190 ns, a 2 um NMOS in the drivers'
pd inverter in place of 0.5 um brought pdb down 0.3 ns sooner. With it the
lowest of the four gates stayed below 2.3 mV after EN fell at tt, ss_cold
and ss_hot; stage pull-downs of 0.15 um by 2 um did nearly as well at ss_hot
(21 mV) but need a larger change to the drawing. The drivers now have the
2 um NMOS, and the CI run of bef778d read no time with all four gates high
at any corner, through both wakes and the sleep between them.

## Wake time on the extracted core

The wake bench on the extracted core at commit 1eedceb, and again the CI run
of bef778d, settled the first wake at ss_hot in 217 ns, against 91 ns on the
schematic (`signoff sim signoff/iq_downmixer.toml wake --corner ss_hot
--schematic` at commit 8fe4d64), which breaks the 200 ns limit. The gates reach full swing only
130 to 160 ns after EN rises, while the supply current builds up over about
200 ns. The slow node has not been found yet, so wake_time stands in
signoff/pending.

The cause was in the netlist, not in the drawing. signoff simulated Magic's
extraction, in which every gate finger is a transistor of its own, and the
kit's model gives a transistor's outer fringe capacitance as cfrw/ng, so
each finger carried the fringe of an isolated one-finger device: up to ng
times what the kit gives the schematic's devices (doc/mismatch.rst,
Extraction and unit instances). Since both configurations sign off the
netlist of layout/join_fingers.py, which joins each schematic device's
fingers back into one transistor, the wake bench reads 78.7, 87.8, 117.7
and 50.3 ns at tt, ss_cold, ss_hot and ff_hot, the worse of the two wakes
at each, with no time of all four gates high (`signoff sim
signoff/iq_downmixer.toml wake --samples 0`, working tree of this change;
the CI run of commit 4a46f19 read the same). wake_time has left
signoff/pending.

