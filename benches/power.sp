iq_downmixer active power
.param lo_emf=0.4 f_rf={f_lo+5e6} rf_amp=0.05
.csparam flo={f_lo}
.include ../ip/iq_downmixer.sp
.include fixture.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en_drive 0 {vdd}

.save i(vdd) v(vdd)
.tran 2p 18.1n

.control
set num_threads=1
run
let t0 = 20/flo
let t1 = 44/flo
let p = -v(vdd)*i(vdd)
meas tran pavg avg p from=$&t0 to=$&t1
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
