iq_downmixer power-down current with the LO driven
.param f_lo=2.44e9 lo_emf=0.4 f_rf={f_lo+5e6} rf_amp=0.05
.csparam flo={f_lo}
.include ../ip/iq_downmixer.sp
.include fixture.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en_drive 0 0

.save i(vdd) i(vibias)
.tran 5p 12n

.control
set num_threads=1
run
let t0 = 4/flo
let t1 = 28/flo
meas tran idd avg i(vdd) from=$&t0 to=$&t1
meas tran ipin avg i(vibias) from=$&t0 to=$&t1
let idd_ua = -idd*1e6
let ibias_pin_ua = ipin*1e6
echo "idd_ua = $&idd_ua"
echo "ibias_pin_ua = $&ibias_pin_ua"
.endc
.end
