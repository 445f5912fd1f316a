iq_downmixer model inputs of a run without mismatch: driver skew and the buffer's third harmonic
.include ../ip/iq_downmixer.sp
.include fixture.sp

.param lo_emf=0.4 f_rf={f_lo+5e6} rf_amp=0
.csparam flo={f_lo}

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en_drive 0 {vdd}

.save v(x1.xcore.o0) v(x1.xcore.o90) v(x1.xcore.o180) v(x1.xcore.o270)
+ v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270) v(x1.lo_i_p) v(x1.lo_i_n)

* integration and step as the phase bench's, with the reason given there
.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_vecnames

* as the phase bench: 72 LO periods of settling, 8 recorded
let period = 1/flo
let t_start = 72*period
let t_stop = 80*period
let t_step = period/256
tran $&t_step $&t_stop $&t_start 5p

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
wrdata model_lo.dat o0 o90 o180 o270 lo0 lo90 lo180 lo270 lo_i_p lo_i_n
.endc
.end
