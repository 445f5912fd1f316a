iq_downmixer wake from power-down
.param f_lo=2.44e9 lo_emf=0.4 f_rf={f_lo+5e6} rf_amp=0.05
.param t_en=2n
.csparam t_en_c={t_en}
.include ../ip/iq_downmixer.sp
.include fixture.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en_drive 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)

.save v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270)
.tran 2p 252n

.control
set num_threads=1
set wr_vecnames
run
* EN's source is halfway up its 100 ps edge here
let t_start = 0*time + t_en_c + 50p
let lo0 = v(x1.lo0)
let lo90 = v(x1.lo90)
let lo180 = v(x1.lo180)
let lo270 = v(x1.lo270)
wrdata wake.dat lo0 lo90 lo180 lo270 t_start
.endc
.end
