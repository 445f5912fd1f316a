iq_downmixer wake from power-down
.param f_lo=2.44e9 lo_emf=0.4 f_rf={f_lo+5e6} rf_amp=0.05
.param t_en=2n
.csparam vdd_c={vdd} t_en_c={t_en} flo={f_lo}
.include ../ip/iq_downmixer.sp
.include fixture.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en_drive 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)

.save v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270)
.tran 2p 252n

.control
set num_threads=1
run
let t_start = t_en_c + 50p
wrdata gates.txt v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270)
echo "vdd $&vdd_c" > levels.txt
echo "f_lo $&flo" >> levels.txt
echo "t_start $&t_start" >> levels.txt
.endc
.end
