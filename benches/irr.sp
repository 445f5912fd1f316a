iq_downmixer image rejection and conversion gain
.include ../ip/iq_downmixer.sp
.include fixture.sp

.param f_if=5e6 rf_side=1
.param lo_emf=0.4 rf_amp=0.05 f_rf={f_lo + rf_side*f_if}
.csparam f_rf_now={f_rf}

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en_drive 0 {vdd}

.save v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(x1.xmixer.switch_p) v(x1.xmixer.switch_n)
* filter outputs, gates and filter input, for the model bench
.save v(x1.xcore.o0) v(x1.xcore.o90) v(x1.xcore.o180) v(x1.xcore.o270)
+ v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270) v(x1.lo_i_p) v(x1.lo_i_n)

* Trapezoidal integration at a 10 ps step limit and reltol 1e-3 (reason at
* the first transient).
.options reltol=1e-3 method=trap

.control
set num_threads=1
set wr_vecnames

* wanted tone above the LO, then the image below it, each settling for 60 ns
* and then recorded for exactly one IF period
* Against trapezoidal 5 ps steps, 10 ps moved image rejection by -0.14 dB at
* ss_hot and 2.48 GHz and by +0.05 dB at tt and 2.40 GHz, and Gear at 5 ps
* (the limit set every step) by -0.12 and +0.05 dB, in 1882 and 1613 CPU-s
* against 1106 and 969; Gear at 2.5 ps read within 0.001 dB of trapezoidal
* 5 ps at ss_hot.
* At ss_hot, 60 ns of settling read within 0.006 dB of 160 ns and 40 ns
* within 0.07 dB.
tran 1p 260n 60n 10p
let f_rf = 0*time + f_rf_now
let switch_p = v(x1.xmixer.switch_p)
let switch_n = v(x1.xmixer.switch_n)
let o0 = v(x1.xcore.o0)
let o90 = v(x1.xcore.o90)
let o180 = v(x1.xcore.o180)
let o270 = v(x1.xcore.o270)
let lo0 = v(x1.lo0)
let lo90 = v(x1.lo90)
let lo180 = v(x1.lo180)
let lo270 = v(x1.lo270)
let lo_i_p = v(x1.lo_i_p)
let lo_i_n = v(x1.lo_i_n)
wrdata irr_wanted.dat rf_p rf_n if_ip if_in if_qp if_qn switch_p switch_n f_rf
+ o0 o90 o180 o270 lo0 lo90 lo180 lo270 lo_i_p lo_i_n

alterparam rf_side=-1
reset
tran 1p 260n 60n 10p
let f_rf = 0*time + f_rf_now
let switch_p = v(x1.xmixer.switch_p)
let switch_n = v(x1.xmixer.switch_n)
let o0 = v(x1.xcore.o0)
let o90 = v(x1.xcore.o90)
let o180 = v(x1.xcore.o180)
let o270 = v(x1.xcore.o270)
let lo0 = v(x1.lo0)
let lo90 = v(x1.lo90)
let lo180 = v(x1.lo180)
let lo270 = v(x1.lo270)
let lo_i_p = v(x1.lo_i_p)
let lo_i_n = v(x1.lo_i_n)
wrdata irr_image.dat rf_p rf_n if_ip if_in if_qp if_qn switch_p switch_n f_rf
+ o0 o90 o180 o270 lo0 lo90 lo180 lo270 lo_i_p lo_i_n
.endc
.end
