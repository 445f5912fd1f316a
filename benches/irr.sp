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

* The 5 ps limit sets every step at each corner, so reltol 1e-3 only saves
* Newton iterations: a quarter of them, with image rejection within 0.1 dB
* of reltol 1e-4 at ss_cold and ss_hot.
.options reltol=1e-3

.control
set num_threads=1
set wr_vecnames

* wanted tone above the LO, then the image below it
* 80 ns of settling holds image rejection within 0.1 dB of a 250 ns settle at
* ss_hot; the record is then exactly one IF period.
tran 1p 280n 80n 5p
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
tran 1p 280n 80n 5p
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
