iq_mixer conversion gain and image rejection with ideal quadrature gates

.param f_lo=2.44e9
.param f_if=5e6
.param rf_side=1
.param rf_amplitude=25m
.param lo_period={1/f_lo}
.param edge=30p
.csparam f_rf_now={f_lo + rf_side*f_if}

* gates, 50% duty at mid-swing, lo90 a quarter period behind lo0
vlo0 lo0 0 pulse(0 {vdd} 0 {edge} {edge} {lo_period/2 - edge} {lo_period})
vlo90 lo90 0 pulse(0 {vdd} {lo_period/4} {edge} {edge} {lo_period/2 - edge} {lo_period})
vlo180 lo180 0 pulse(0 {vdd} {lo_period/2} {edge} {edge} {lo_period/2 - edge} {lo_period})
vlo270 lo270 0 pulse(0 {vdd} {3*lo_period/4} {edge} {edge} {lo_period/2 - edge} {lo_period})
vvcm vcm 0 0.25

* RF, 100 ohm differential source
vrf_p rf_source_p 0 sin(0 {rf_amplitude} {f_lo + rf_side*f_if})
vrf_n rf_source_n 0 sin(0 {-rf_amplitude} {f_lo + rf_side*f_if})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

x1 0 rf_p rf_n lo0 lo90 lo180 lo270 if_ip if_in if_qp if_qn vcm iq_mixer

* IF loads
rload_i if_ip if_in 10k
cload_i if_ip if_in 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

* On-resistance: with lo0 and lo180 both on, if_ip reaches if_in through two
* parallel paths of two switches, so the pair reads exactly one switch.
vgate_on gate_on 0 {vdd}
x2 0 0 0 gate_on 0 gate_on 0 ron_p ron_n vcm vcm vcm iq_mixer
iron ron_n ron_p 100u

.save v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(x1.switch_p) v(x1.switch_n) v(ron_p) v(ron_n)

.control
set num_threads=1
set wr_vecnames

op
let ron_ohm = (v(ron_p) - v(ron_n))/100e-6
print ron_ohm

* wanted, image, then RF off for the floor of the +5 MHz bin
tran 1p 260n 60n 5p
let f_rf = 0*time + f_rf_now
let switch_p = v(x1.switch_p)
let switch_n = v(x1.switch_n)
wrdata irr_wanted.dat rf_p rf_n if_ip if_in if_qp if_qn switch_p switch_n f_rf

alterparam rf_side=-1
reset
tran 1p 260n 60n 5p
let f_rf = 0*time + f_rf_now
let switch_p = v(x1.switch_p)
let switch_n = v(x1.switch_n)
wrdata irr_image.dat rf_p rf_n if_ip if_in if_qp if_qn switch_p switch_n f_rf

alterparam rf_side=1
alterparam rf_amplitude=0
reset
tran 1p 260n 60n 5p
let f_rf = 0*time + f_rf_now
let switch_p = v(x1.switch_p)
let switch_n = v(x1.switch_n)
wrdata irr_floor.dat rf_p rf_n if_ip if_in if_qp if_qn switch_p switch_n f_rf
.endc

.end
