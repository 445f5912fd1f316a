# Benches

Every deck is plain ngspice. signoff adds the models, corner, temperature,
seed and supply, and the rows of signoff/iq_downmixer.toml judge what each
deck prints. The whole-circuit decks share their sources and loads through
fixture.sp: LO and RF from 100 ohm differential sources, EN through 1 kohm,
IBIAS from a PMOS mirror on VDD, and 10 kohm in parallel with 2 pF on each IF
pair.

CPU times are user plus system seconds of one ngspice run, on the extracted
core where the deck holds lo_core, since every bench simulates the drawn
core's extraction once lo_core has its layout. They come from copies of the
decks that `signoff sim` or `signoff run` wrote (working tree between commits
0657c08 and 785abb2), timed with `/usr/bin/time` while other runs shared the
machine. The wake times come from `signoff sim signoff/iq_downmixer.toml wake
--corner C` at commit 1eedceb and the power time from the same command on the
power bench at commit 8fe4d64, both timed whole with `/usr/bin/time`. The
schematic column is the first driver's (commit 9685062).

| Bench | Circuit | Simulated | Max step | CPU, extracted core | CPU, schematic at 9685062 | Runs in a sign-off |
|---|---|---|---|---|---|---|
| irr | whole circuit | two transients of 280 ns (80 ns settling, one 200 ns IF period recorded) | 5 ps | over 1800 s at ss_hot (the run hit signoff's 30-minute limit) | 231 s | 12 |
| phase | whole circuit | 80 LO periods, the last 8 recorded | 4 ps | 139 s at ss_hot (261 s at 2 ps) | 29 s | 72 (60 of them mismatch samples at tt) |
| phase_range | whole circuit | as phase, at 0.3 and 0.6 V LO EMF | 4 ps | as phase | 29 s | 16 |
| wake | whole circuit | 672 ns: wake, 210 ns of sleep, wake again, recorded 210 ns | 10 ps | 1283 s at ss_hot, 2177 s at tt, 1663 s at ss_cold, 2547 s at ff_hot | 220 s (252 ns, 2 ps) | 4 |
| startup | whole circuit | 352 ns, supply ramp of 50 ns | 10 ps | not timed | 311 s (2 ps) | 4 |
| pdown | whole circuit | 12 ns, averaged over 24 LO periods | 5 ps | 40 s a corner (4 corners in 162 s) | 4.7 s | 4 |
| power | whole circuit | 18.1 ns, averaged over 24 LO periods | 2 ps | 128 s at tt | 17.8 s (tt) | 1 |
| loop | four lo_driver copies | .ac, 10 kHz to 100 GHz at 40 points a decade | | schematic only | 0.6 s | 4 |
| ppf2 | ppf2 alone | .ac, three points over the band | | schematic only | 0.8 s | 4 |
| core | lo_core with switch gate loads | one transient of 20 ns | 2 ps | 147 s at tt (267 s at 1 ps) | 30 s (1 ps) | 12 in signoff/lo_core.toml |
| buffer | bias_enable, lo_buffer, ppf2 | four transients of 16 LO periods (three LO levels, then power-down) | period/256 | schematic only | 10 s | block bench |
| mixer | iq_mixer with ideal gates | three transients of 260 ns (wanted, image, RF off) | 5 ps | schematic only | 71 s | block bench |

The extracted core holds 836 MOS instances, one for each finger of its 676
driver fingers and 160 one-finger dummies, where the schematic of the first
driver had 72 and the present one 328. The time of a run follows that count:
a copy of the core deck without the dummies ran in 113 against 147 CPU-s with
the same figure. A whole-circuit run therefore costs about 8 times the first
schematic's, and the whole of CI, about 146 CPU-minutes at commit 9685062,
takes several times its budget of 200 CPU-minutes (signoff/pending).
