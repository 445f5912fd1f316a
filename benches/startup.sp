iq_downmixer start-up from a supply ramp, EN tied high
.param f_lo=2.44e9 lo_emf=0.4 f_rf={f_lo+5e6} rf_amp=0.05
.param t_ramp=50n
.include ../ip/iq_downmixer.sp
.include fixture.sp

* Every node starts at 0 V: the operating point at t = 0 has no supply.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref vref 0 pwl(0 0 {t_ramp} {vdd})
ven en_drive vdd 0

.save v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270)
* Looser than the other benches: reltol 1e-3, a 40 ps step limit and
* trapezoidal integration. At ss_hot, with Gear, the first two moved
* startup_ns by 1.6 ns against reltol 1e-4 and 10 ps, in 288 against 696
* CPU-s; trapezoidal integration then read 86.7 against 88.7 ns, in 337
* against 502 CPU-s (a slower machine).
.options reltol=1e-3 method=trap
.tran 10p 352n 0 40p

.control
set num_threads=1
set wr_vecnames
run
let t_start = 0*time
let lo0 = v(x1.lo0)
let lo90 = v(x1.lo90)
let lo180 = v(x1.lo180)
let lo270 = v(x1.lo270)
wrdata startup.dat lo0 lo90 lo180 lo270 t_start
.endc
.end
