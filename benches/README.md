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

Five columns give the time of one ngspice run. "CPU now" is user seconds of
ngspice on copies of the decks that `signoff sim` wrote at commit 40555a1,
set to the integration and step of the column before it and timed with
`/usr/bin/time` while other runs shared the machine, with the unchanged Gear
deck on the same machine in brackets. That machine ran Gear's irr deck at
ss_hot in 1882 CPU-s, against 856 in the next column. "CPU with Gear,
joined" is user plus system seconds of `signoff sim
signoff/iq_downmixer.toml BENCH --corner ss_hot --at f_lo=2.48e9 --samples
0`, timed whole with `/usr/bin/time` on the working trees that led to commit
4a46f19 while other runs shared the machine (the wake bench has no --at);
for irr, wake and startup it is ngspice on copies of their decks at ss_hot,
with eight runs on the machine, as their tolerances were set (Run time,
below). "Wall in CI" is the span of each run with Gear in the CI run of
commit 2e07893 (`.ci/run` on a clean clone, from the times its run folders
were written), with eight runs sharing eight cores, from the fastest corner
to the slowest. "CPU, finger by finger" is the same bench on Magic's netlist
before the join (commits 0657c08 to 1eedceb, as timed then), and "CPU,
schematic" is the first driver's (commit 9685062).

| Bench | Circuit | Simulated | Integration and max step | CPU now | CPU with Gear, joined | Wall in CI | CPU, finger by finger | CPU, schematic at 9685062 | Runs in a sign-off |
|---|---|---|---|---|---|---|---|---|---|
| irr | whole circuit | two transients of 260 ns (60 ns settling, one 200 ns IF period recorded) | trapezoidal, 10 ps, reltol 1e-3 | 969 s at tt and 2.40 GHz, 1106 s at ss_hot (Gear at 5 ps: 1613 and 1882 s) | 856 s at 5 ps (947 s at reltol 1e-4) | 1018 to 1121 s | over 1800 s at ss_hot | 231 s | 12 |
| phase | whole circuit | 80 LO periods, the last 8 recorded | trapezoidal, 5 ps, reltol 1e-3 | 110 s at tt and 2.40 GHz, 91 s at ss_hot (Gear at 4 ps and reltol 1e-4: 181 and 171 s) | 49 s at 4 ps | 70 to 130 s | 139 s at ss_hot | 29 s | 72 (60 of them mismatch samples at tt) |
| phase_range | whole circuit | as phase, at 0.3 and 0.6 V LO EMF | as phase | as phase | as phase | 73 to 155 s | as phase | 29 s | 16 |
| wake | whole circuit | 672 ns: wake, 210 ns of sleep, wake again, recorded 210 ns | trapezoidal, 40 ps, reltol 1e-3 | 463 s (Gear: 658 s) | 352 s at 40 ps and reltol 1e-3 (877 s at 10 ps and reltol 1e-4) | 413 to 816 s | 1283 s at ss_hot, 2547 s at ff_hot | 220 s (252 ns, 2 ps) | 4 |
| startup | whole circuit | 352 ns, supply ramp of 50 ns | trapezoidal, 40 ps, reltol 1e-3 | 337 s (Gear: 502 s) | 288 s at 40 ps and reltol 1e-3 (696 s at 10 ps and reltol 1e-4) | 314 to 679 s | not timed | 311 s (2 ps) | 4 |
| pdown | whole circuit | 12 ns, averaged over 24 LO periods | Gear, 5 ps | as with Gear | not timed | 21 to 27 s | 40 s | 4.7 s | 4 |
| power | whole circuit | 18.1 ns, averaged over 24 LO periods | Gear, 2 ps | as with Gear | not timed | 80 s (tt) | 128 s at tt | 17.8 s (tt) | 1 |
| loop | four lo_driver copies | .ac, 10 kHz to 100 GHz at 40 points a decade |  | as with Gear | schematic only | 1 to 2 s | schematic only | 0.6 s | 4 |
| ppf2 | ppf2 alone | .ac, three points over the band |  | as with Gear | schematic only | under 1 s | schematic only | 0.8 s | 4 |
| core | lo_core with switch gate loads | one transient of 20 ns | trapezoidal, 4 ps, reltol 1e-3 | 64 s at tt and 2.40 GHz (Gear at 2 ps and reltol 1e-4: 128 s) | not timed | 69 to 84 s | 147 s at tt | 30 s (1 ps) | 12 in signoff/lo_core.toml |
| buffer | bias_enable, lo_buffer, ppf2 | four transients of 16 LO periods (three LO levels, then power-down) | Gear, period/256 | as with Gear | schematic only | not run in CI | schematic only | 10 s | block bench |
| mixer | iq_mixer with ideal gates | three transients of 260 ns (wanted, image, RF off) | Gear, 5 ps | as with Gear | schematic only | not run in CI | schematic only | 71 s | block bench |
| model: irr | whole circuit at one mismatch sample, the irr bench's run at that seed | as irr | as irr | as irr | 787 and 789 s at tt, samples 1 and 2, at 5 ps (the model bench's own count in the CI run of commit 8891979); 1205 and 1308 s at reltol 1e-4 | beside model_drivers |  |  | 2 (model_agreement's and model_irr_yield's samples at tt) |
| model: model_drivers | four lo_core copies with mixer loads, each fed by the buffer's Norton equivalent, two of them 1 dB below the nominal level and two 1 dB above | 48 LO periods, the last 4 recorded | Gear, 4 ps | as with Gear | 219 to 244 s at tt (same run) | beside the irr deck |  |  | 3 (the two samples and model_irr_nominal) |
| model: model_ports | bias_enable, lo_buffer, a schematic lo_driver into iq_mixer gates, iq_mixer | .op, then .ac at f_lo and 3 f_lo |  | as with Gear | 1 s at tt (same run) |  |  |  | 3 (the two samples and model_irr_nominal) |
| model: model_noise | bias_enable, iq_mixer with its gates held where lo0 and lo90 are high | .noise at 5 MHz, with Sparse 1.3 in place of KLU |  | as with Gear | under 1 s (same run) |  |  |  | 3 (the two samples and model_irr_nominal) |
| model: model_lo | whole circuit, for runs without a seed | as phase | as phase | as phase | 79 s at tt at 4 ps (same run) |  |  |  | 1 (model_irr_nominal at tt) |
| fingers | one PMOS and one NMOS of two fingers, joined and apart | .op, then .ac at 2.44 GHz |  | as with Gear | under 1 s | not run in CI |  |  | one-time check of the kit's fringe scaling (doc/mismatch.rst) |

## Run time

The time of a run follows the count of MOS instances: on one phase run at tt
and 2.44 GHz the joined netlist took 54 CPU-s, Magic's netlist without its
shorted dummies 121 and Magic's whole netlist 152 (copies of the CI deck of
commit bef778d, doc/mismatch.rst). Most of a run goes into the PSP model's
evaluation of those instances (60% of the samples of `perf record` on a
phase run at tt), at about three Newton iterations a time point, so a run
costs what its time points cost. The sign-off stays above its target of
about 30 minutes and 200 CPU-minutes on 8 cores (signoff/pending). Four
attempts are recorded.

1. Joining the extracted fingers into the schematic's devices (`make pex`)
   took the CI run of commit 4a46f19 to 56 minutes and 404 CPU-minutes,
   from over two hours. Half of it was the twelve irr runs.
2. The wake and startup benches now run at reltol 1e-3 with a 40 ps step
   limit, where every other bench keeps the configuration's 1e-4. Their
   figures are settling times against a 3 deg window, and moved by at most
   2.4 ns on copies of their decks (/usr/bin/time, with other runs on the
   machine): wake_ns 77.6, 85.4, 119.1 and 50.1 ns at tt, ss_cold, ss_hot
   and ff_hot against 78.7, 87.8, 117.7 and 50.3 ns in the CI run of commit
   4a46f19, and startup_ns 61.6, 78.4, 88.7 and 54.1 ns against 62.4, 78.0,
   87.1 and 53.7 ns, with no time with all four gates high. At ss_hot a
   wake took 352 against 877 CPU-s and a start-up 288 against 696. The
   40 ps limit alone changed nothing at reltol 1e-4 (83800 against 83632
   points in the start-up), and reltol 1e-3 alone took the wake to 520 CPU-s.
3. The same two settings were tried on the accuracy benches. At every
   corner the irr bench's 5 ps limit sets every step (56010 points in two
   280 ns transients), so a looser reltol only saves Newton iterations, and
   the irr bench now runs at reltol 1e-3: at 2.44 GHz it read 40.43 against
   40.33 dB at ss_cold in 796 against 1063 CPU-s (copies of the decks of
   this commit, /usr/bin/time with other runs on the machine), and at
   ss_hot and 2.48 GHz 33.09 dB either way. A longer step limit moved the
   figure: 32.65 dB at 10 ps and 32.37 dB at 20 ps against 33.09 dB at ss_hot.
   The phase bench kept reltol 1e-4 and 4 ps then: at ss_hot and 2.48 GHz it read
   2.000 deg at 4 ps and 2.069 at 8 ps, and at tt reltol 1e-3 moved it by
   0.004 deg, against a phase_band_mismatch bound that misses by 0.01 to 0.04
   deg.

4. Trapezoidal integration (commit ed12482), after the CI run of commit
   7e127ca ran past the two hours of the machine that lands a stop. Gear's
   error at the gates grows as the square of its step: at ss_hot and 2.48
   GHz the phase bench read 1.983, 2.000, 2.027 and 2.069 deg at 2, 4, 6 and
   8 ps, where trapezoidal steps of 2 and 4 ps read 1.978 and 1.983. At a
   longer step than Gear's (twice it for irr and core, 5 against 4 ps for
   the phase decks), trapezoidal integration reads as close to a finer
   trapezoidal run as the Gear decks did, in 39 to 50% less CPU time (the
   table's "CPU now"): the phase decks at 5 ps moved phase_error_deg by
   0.003 to 0.008 deg where Gear at 4 ps moved it by 0.007 to 0.022, the irr
   deck at 10 ps moved image rejection by -0.14 and +0.05 dB where Gear at 5
   ps moved it by -0.12 and +0.05 dB, and the core bench at 4 ps moved
   phase_error_deg by 0.002 deg. Trapezoidal 8 ps on the phase deck read
   0.049 deg off at tt sample 1, so the phase decks keep 5 ps. The irr
   bench's settling went from 80 to 60 ns: at ss_hot 40, 60, 80 and 160 ns
   read 33.119, 33.052, 33.071 and 33.046 dB. The wake and startup decks
   keep their 40 ps limit and read wake_ns 118.5 against 119.1 ns and
   startup_ns 86.7 against 88.7 ns at ss_hot. model_drivers keeps Gear at 4
   ps, as it was not compared. The CI run of commit ed12482 took 74 minutes
   on 8 cores and 490 CPU-minutes, against 118 minutes and 776 CPU-minutes
   for that of commit 7e127ca on a machine about as slow (the unchanged
   model_drivers deck: 353 to 417 CPU-s against 387).

What remains is set by the rows and the design: the twelve irr runs need
two 260 ns transients at 10 ps, the 60 mismatch samples need 80 LO periods
each for the drivers' bias networks to settle (the quadrature error still
moves by 0.05 deg between periods 48 and 72), and the drivers are 328
instances because the kit draws a length offset once per instance
(doc/mismatch.rst, Extraction and unit instances).
