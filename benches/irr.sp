Image rejection and conversion gain of the whole circuit

.include ../ip/iq_downmixer.sp

.param f_if=5e6
.param rf_side=1
.param rf_amplitude=25m
.param lo_amplitude=0.2
.csparam f_rf_now={f_lo + rf_side*f_if}

vdd vdd 0 {vdd}

* LO, 0.4 V peak differential EMF from 100 ohm
vlo_p lo_source_p 0 sin(0 {lo_amplitude} {f_lo})
vlo_n lo_source_n 0 sin(0 {-lo_amplitude} {f_lo})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* RF, 50 mV peak differential EMF from 100 ohm
vrf_p rf_source_p 0 sin(0 {rf_amplitude} {f_lo + rf_side*f_if})
vrf_n rf_source_n 0 sin(0 {-rf_amplitude} {f_lo + rf_side*f_if})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

* enable held high through 1 kohm
ven en_source 0 {vdd}
ren en_source en 1k

* IBIAS, 50 uA from a PMOS mirror on VDD
* The diode side has its own supply, so only the output device draws from VDD.
vreference reference_supply 0 {vdd}
ireference reference_gate 0 50u
* gm/ID 8 at L 0.5 (tt table): 4.5 uA/um
xreference_diode reference_gate reference_gate reference_supply reference_supply sg13_lv_pmos w=12u l=0.5u ng=2
xreference_out ibias reference_gate vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2

x1 vdd 0 lo_p lo_n rf_p rf_n if_ip if_in if_qp if_qn en ibias iq_downmixer

* IF loads
rload_i if_ip if_in 10k
cload_i if_ip if_in 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

.save v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(x1.xmixer.switch_p) v(x1.xmixer.switch_n)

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
wrdata irr_wanted.dat rf_p rf_n if_ip if_in if_qp if_qn switch_p switch_n f_rf

alterparam rf_side=-1
reset
tran 1p 280n 80n 5p
let f_rf = 0*time + f_rf_now
let switch_p = v(x1.xmixer.switch_p)
let switch_n = v(x1.xmixer.switch_n)
wrdata irr_image.dat rf_p rf_n if_ip if_in if_qp if_qn switch_p switch_n f_rf
.endc

.end
