iq_downmixer wake, sleep and wake again
.param f_lo=2.44e9 lo_emf=0.4 f_rf={f_lo+5e6} rf_amp=0.05
.param t_wake=2n t_sleep=252n t_rewake=462n t_stop=672n
.csparam t_wake_c={t_wake} t_sleep_c={t_sleep} t_rewake_c={t_rewake} f_lo_c={f_lo}
.include ../ip/iq_downmixer.sp
.include fixture.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* The sleep lasts 200 ns and 24 LO periods for the current reading. The
* second wake is recorded for 210 ns, so a wake up to the 200 ns limit can be
* judged; the extracted core at ss_hot needs about 160 ns.
ven en_drive 0 pwl(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0
+ {t_rewake} 0 {t_rewake+100p} {vdd})

.save v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270) i(vdd)
* Looser than the other benches: reltol 1e-3, a 40 ps step limit and
* trapezoidal integration. At ss_hot, with Gear, the first two moved the wake
* figures by 1.4 ns against reltol 1e-4 and 10 ps, in 352 against 877 CPU-s;
* trapezoidal integration then read wake_ns 118.5 against 119.1 ns and
* all_high_ns 0 with both, in 463 against 658 CPU-s (a slower machine).
.options reltol=1e-3 method=trap
.tran 10p {t_stop} 0 40p

.control
set num_threads=1
set wr_vecnames
run

* EN's source is halfway up or down its 100 ps edge at these times
let t_wake = 0*time + t_wake_c + 50p
let t_sleep = 0*time + t_sleep_c + 50p
let t_rewake = 0*time + t_rewake_c + 50p
let f_lo = 0*time + f_lo_c
let lo0 = v(x1.lo0)
let lo90 = v(x1.lo90)
let lo180 = v(x1.lo180)
let lo270 = v(x1.lo270)
let idd = -i(vdd)
wrdata wake.dat lo0 lo90 lo180 lo270 idd t_wake t_sleep t_rewake f_lo
.endc
.end
