# Sign-off: CI past its two hours

## Seen

The CI run of commit 7e127ca, landing issue 17, did not finish within the
7200 s that CI allows. The iq_downmixer sign-off alone took 6310 s for its
specification rows and 466 s for its faults, and lo_core's sign-off was cut
off after DRC. A clean-clone run of the same commit on an 8-core machine here
took 118 minutes and 776 CPU-minutes, where that of commit 8891979, with the
same benches, had taken 57 minutes and 381 CPU-minutes: the machine ran
Gear's irr deck about twice as slowly.

## Cause

The sign-off's CPU time was about twice its target of 200 CPU-minutes, so a
machine at half speed took it past two hours. Half of it was the twelve irr
runs, each two transients at a 5 ps limit that set every step. Every
transient bench used Gear integration, whose error at the gates grows as the
square of its step: at ss_hot the phase deck read 1.983, 2.000, 2.027 and
2.069 deg at 2, 4, 6 and 8 ps.

## Fix

The irr, phase, phase_range, wake, startup and core benches and the model
bench's model_lo deck integrate with the trapezoidal rule (benches/README.md,
Run time, attempt 4): irr at 10 ps in place of Gear's 5 ps, with 60 ns of
settling, the phase decks at 5 ps and reltol 1e-3 in place of 4 ps and 1e-4,
the core bench at 4 ps and reltol 1e-3 in place of 2 ps and 1e-4, and the wake
and startup decks at their 40 ps. The irr, phase and core decks read as close
to finer trapezoidal runs as the Gear decks did, in 39 to 50% less CPU time;
wake_ns and startup_ns moved by 0.6 and 2.0 ns at ss_hot, in 30 to 33% less.
pdown, power and model_drivers keep Gear. The CI run of commit ed12482 took 74
minutes and 490 CPU-minutes on a machine about as slow as the one above. The
target of about 200 CPU-minutes is still not met (signoff/pending).
