# Benches

Every deck is plain ngspice. signoff adds the models, corner, temperature,
seed and supply, and the rows of signoff/iq_downmixer.toml judge what each
deck prints. The whole-circuit decks share their sources and loads through
fixture.sp: LO and RF from 100 ohm differential sources, EN through 1 kohm,
IBIAS from a PMOS mirror on VDD, and 10 kohm in parallel with 2 pF on each IF
pair.

CPU times are user plus system seconds of one ngspice run at ss_hot, taken
once with `/usr/bin/time` on the decks that `signoff run` wrote (commit
9685062, schematic). The power deck runs only at tt and was timed there. The
block benches were timed through `signoff sim --corner ss_hot`, which adds a
second or two of its own.

| Bench | Circuit | Simulated | Max step | CPU at ss_hot | Runs in a sign-off |
|---|---|---|---|---|---|
| irr | whole circuit | two transients of 280 ns (80 ns settling, one 200 ns IF period recorded) | 5 ps | 231 s | 12 |
| phase | whole circuit | 80 LO periods, the last 8 recorded | 2 ps | 29 s | 72 (60 of them mismatch samples at tt) |
| phase_range | whole circuit | as phase, at 0.3 and 0.6 V LO EMF | 2 ps | 29 s | 16 |
| wake | whole circuit | 252 ns, EN rising at 2 ns | 2 ps | 220 s | 4 |
| startup | whole circuit | 352 ns, supply ramp of 50 ns | 2 ps | 311 s | 4 |
| pdown | whole circuit | 12 ns, averaged over 24 LO periods | 5 ps | 4.7 s | 4 |
| power | whole circuit | 18.1 ns, averaged over 24 LO periods | 2 ps | 17.8 s (tt) | 1 |
| loop | four lo_driver copies | .ac, 10 kHz to 100 GHz at 40 points a decade | | 0.6 s | 4 |
| ppf2 | ppf2 alone | .ac, three points over the band | | 0.8 s | 4 |
| buffer | bias_enable, lo_buffer, ppf2 | four transients of 16 LO periods (three LO levels, then power-down) | period/256 | 10 s | block bench |
| core | lo_core with switch gate loads | three transients of 20 ns | 1 ps | 81 s | block bench |
| mixer | iq_mixer with ideal gates | three transients of 260 ns (wanted, image, RF off) | 5 ps | 71 s | block bench |

The whole `signoff run` of commit 9685062 took 146 CPU-minutes in 19.6
minutes on eight cores.
