# Benches

Every deck is plain ngspice. signoff adds the models, corner, temperature,
seed and supply, and the rows of signoff/iq_downmixer.toml judge what each
deck prints. The whole-circuit decks share their sources and loads through
fixture.sp: LO and RF from 100 ohm differential sources, EN through 1 kohm,
IBIAS from a PMOS mirror on VDD, and 10 kohm in parallel with 2 pF on each IF
pair.

Every bench that holds lo_core simulates the netlist that both
configurations sign off: Magic's extraction of the drawn core with each
schematic device's fingers joined into one transistor (`make pex`,
layout/join_fingers.py; doc/mismatch.rst says why). It holds 328 MOS
instances, where Magic's own netlist holds 836, one for each of the 676
driver fingers and 160 shorted dummies.

Four columns give the time of one ngspice run. "CPU, joined" is user plus
system seconds of `signoff sim signoff/iq_downmixer.toml BENCH --corner ss_hot
--at f_lo=2.48e9 --samples 0`, timed whole with `/usr/bin/time` on the working
trees that led to commit 4a46f19 while other runs shared the machine (the
wake bench has no --at). "Wall in CI" is
the span of each run in the CI run of commit 4a46f19 (`.ci/run` on a clean
clone, from the times its run folders were written), with eight runs sharing
eight cores, from the fastest corner to the slowest. "CPU, finger by finger"
is the same bench on Magic's netlist before the join (commits 0657c08 to
1eedceb, as timed then), and "CPU, schematic" is the first driver's (commit
9685062).

| Bench | Circuit | Simulated | Max step | CPU, joined | Wall in CI | CPU, finger by finger | CPU, schematic at 9685062 | Runs in a sign-off |
|---|---|---|---|---|---|---|---|---|
| irr | whole circuit | two transients of 280 ns (80 ns settling, one 200 ns IF period recorded) | 5 ps | 620 s | 674 to 1280 s | over 1800 s at ss_hot | 231 s | 12 |
| phase | whole circuit | 80 LO periods, the last 8 recorded | 4 ps | 49 s | 46 to 84 s | 139 s at ss_hot | 29 s | 72 (60 of them mismatch samples at tt) |
| phase_range | whole circuit | as phase, at 0.3 and 0.6 V LO EMF | 4 ps | as phase | 44 to 80 s | as phase | 29 s | 16 |
| wake | whole circuit | 672 ns: wake, 210 ns of sleep, wake again, recorded 210 ns | 10 ps | 571 s | 653 to 1113 s | 1283 s at ss_hot, 2547 s at ff_hot | 220 s (252 ns, 2 ps) | 4 |
| startup | whole circuit | 352 ns, supply ramp of 50 ns | 10 ps | not timed | 509 to 844 s | not timed | 311 s (2 ps) | 4 |
| pdown | whole circuit | 12 ns, averaged over 24 LO periods | 5 ps | not timed | 14 to 16 s | 40 s | 4.7 s | 4 |
| power | whole circuit | 18.1 ns, averaged over 24 LO periods | 2 ps | not timed | 58 s (tt) | 128 s at tt | 17.8 s (tt) | 1 |
| loop | four lo_driver copies | .ac, 10 kHz to 100 GHz at 40 points a decade | | schematic only | 1 to 2 s | schematic only | 0.6 s | 4 |
| ppf2 | ppf2 alone | .ac, three points over the band | | schematic only | under 1 s | schematic only | 0.8 s | 4 |
| core | lo_core with switch gate loads | one transient of 20 ns | 2 ps | not timed | 42 to 54 s | 147 s at tt | 30 s (1 ps) | 12 in signoff/lo_core.toml |
| buffer | bias_enable, lo_buffer, ppf2 | four transients of 16 LO periods (three LO levels, then power-down) | period/256 | schematic only | not run in CI | schematic only | 10 s | block bench |
| mixer | iq_mixer with ideal gates | three transients of 260 ns (wanted, image, RF off) | 5 ps | schematic only | not run in CI | schematic only | 71 s | block bench |
| fingers | one PMOS and one NMOS of two fingers, joined and apart | .op, then .ac at 2.44 GHz | | under 1 s | not run in CI | | | one-time check of the kit's fringe scaling (doc/mismatch.rst) |

The time of a run follows the count of MOS instances: on one phase run at tt
and 2.44 GHz the joined netlist took 54 CPU-s, Magic's netlist without its
shorted dummies 121 and Magic's whole netlist 152 (copies of the CI deck of
commit bef778d, doc/mismatch.rst). The whole CI run of commit 4a46f19 took
56 minutes on 8 cores and 404 CPU-minutes, half of it in the twelve irr
runs, against the target of about 30 minutes and 200 CPU-minutes
(signoff/pending). Two ways to shorten the irr run were tried on copies of
its decks with the netlist of commit 4a46f19, and left out. A 10 ps step limit at ss_hot and 2.48 GHz
gave 32.94 against 33.09 dB of image rejection and was no faster under load
(35655 against 40162 points), because the edges set the step. reltol =
1e-3 in place of 1e-4 gave 33.09 against 33.09 dB in 565 against 620 CPU-s
at ss_hot and 2.48 GHz, and 33.62 against 33.56 dB in 606 against 1051 CPU-s
at tt and 2.44 GHz; on its own it would leave the CI run well above 200
CPU-minutes, and it moves every figure, the phase_band_mismatch bound among
them, which misses by only 0.01 to 0.04 deg.
