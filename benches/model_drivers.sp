iq_downmixer model inputs: random phase and AM-PM of sixteen drawn drivers

* The buffer at f_lo as its Norton equivalent (ports deck): drive current
* per side into the source impedance, a resistor with a capacitor across it.
.param f_lo=2.44e9 drive_amp=1.4m source_r=141 source_c=204f cm_level=0.73
* Copies 1 and 2 run 1 dB below the nominal level, copies 3 and 4 1 dB
* above it. Stepping the level in the same copies would take about 30 more
* LO periods of settling, two thirds more CPU time.
.param level_low={drive_amp*pwr(10, -1/20)} level_high={drive_amp*pwr(10, 1/20)}
.param settle_periods=44 record_periods=4
.csparam flo={f_lo} settle_c={settle_periods} record_c={record_periods}

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vcm_rail rail 0 {cm_level}
vrf_rail rf_rail 0 {vdd/2}

* one bias for all copies, with the fixture's EN and IBIAS
xbias vdd 0 en ibias pd pdb vbn vgb vbp vcm bias_enable
ren vdd en 1k
iref ref_gate 0 50u
xref_diode ref_gate ref_gate vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out ibias ref_gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8
* iq_downmixer's wire loads, four times
cwvbp vbp 0 40f
cwpd pd 0 40f
cwvcm vcm 0 40f

* Four copies of the drawn core, each with its own drive and mixer load.
* The Q inputs sit on the rail, as on the buffer's tap in iq_downmixer.

idrive_p1 rail in_p1 sin(0 {level_low} {f_lo} 0 0 0)
idrive_n1 rail in_n1 sin(0 {level_low} {f_lo} 0 0 180)
rsource_p1 in_p1 rail {source_r}
rsource_n1 in_n1 rail {source_r}
csource_p1 in_p1 0 {source_c}
csource_n1 in_n1 0 {source_c}
cwbufp1 in_p1 0 5f
cwbufn1 in_n1 0 5f
xcore1 vdd 0 in_p1 in_n1 rail lo0_1 lo90_1 lo180_1 lo270_1 vbp pd lo_core
cwlo0_1 lo0_1 0 15f
cwlo90_1 lo90_1 0 15f
cwlo180_1 lo180_1 0 15f
cwlo270_1 lo270_1 0 15f
xmixer1 0 rf_p1 rf_n1 lo0_1 lo90_1 lo180_1 lo270_1 if_ip1 if_in1 if_qp1 if_qn1 vcm iq_mixer
rrf_p1 rf_rail rf_p1 50
rrf_n1 rf_rail rf_n1 50
rif_i1 if_ip1 if_in1 10k
cif_i1 if_ip1 if_in1 2p
rif_q1 if_qp1 if_qn1 10k
cif_q1 if_qp1 if_qn1 2p

idrive_p2 rail in_p2 sin(0 {level_low} {f_lo} 0 0 0)
idrive_n2 rail in_n2 sin(0 {level_low} {f_lo} 0 0 180)
rsource_p2 in_p2 rail {source_r}
rsource_n2 in_n2 rail {source_r}
csource_p2 in_p2 0 {source_c}
csource_n2 in_n2 0 {source_c}
cwbufp2 in_p2 0 5f
cwbufn2 in_n2 0 5f
xcore2 vdd 0 in_p2 in_n2 rail lo0_2 lo90_2 lo180_2 lo270_2 vbp pd lo_core
cwlo0_2 lo0_2 0 15f
cwlo90_2 lo90_2 0 15f
cwlo180_2 lo180_2 0 15f
cwlo270_2 lo270_2 0 15f
xmixer2 0 rf_p2 rf_n2 lo0_2 lo90_2 lo180_2 lo270_2 if_ip2 if_in2 if_qp2 if_qn2 vcm iq_mixer
rrf_p2 rf_rail rf_p2 50
rrf_n2 rf_rail rf_n2 50
rif_i2 if_ip2 if_in2 10k
cif_i2 if_ip2 if_in2 2p
rif_q2 if_qp2 if_qn2 10k
cif_q2 if_qp2 if_qn2 2p

idrive_p3 rail in_p3 sin(0 {level_high} {f_lo} 0 0 0)
idrive_n3 rail in_n3 sin(0 {level_high} {f_lo} 0 0 180)
rsource_p3 in_p3 rail {source_r}
rsource_n3 in_n3 rail {source_r}
csource_p3 in_p3 0 {source_c}
csource_n3 in_n3 0 {source_c}
cwbufp3 in_p3 0 5f
cwbufn3 in_n3 0 5f
xcore3 vdd 0 in_p3 in_n3 rail lo0_3 lo90_3 lo180_3 lo270_3 vbp pd lo_core
cwlo0_3 lo0_3 0 15f
cwlo90_3 lo90_3 0 15f
cwlo180_3 lo180_3 0 15f
cwlo270_3 lo270_3 0 15f
xmixer3 0 rf_p3 rf_n3 lo0_3 lo90_3 lo180_3 lo270_3 if_ip3 if_in3 if_qp3 if_qn3 vcm iq_mixer
rrf_p3 rf_rail rf_p3 50
rrf_n3 rf_rail rf_n3 50
rif_i3 if_ip3 if_in3 10k
cif_i3 if_ip3 if_in3 2p
rif_q3 if_qp3 if_qn3 10k
cif_q3 if_qp3 if_qn3 2p

idrive_p4 rail in_p4 sin(0 {level_high} {f_lo} 0 0 0)
idrive_n4 rail in_n4 sin(0 {level_high} {f_lo} 0 0 180)
rsource_p4 in_p4 rail {source_r}
rsource_n4 in_n4 rail {source_r}
csource_p4 in_p4 0 {source_c}
csource_n4 in_n4 0 {source_c}
cwbufp4 in_p4 0 5f
cwbufn4 in_n4 0 5f
xcore4 vdd 0 in_p4 in_n4 rail lo0_4 lo90_4 lo180_4 lo270_4 vbp pd lo_core
cwlo0_4 lo0_4 0 15f
cwlo90_4 lo90_4 0 15f
cwlo180_4 lo180_4 0 15f
cwlo270_4 lo270_4 0 15f
xmixer4 0 rf_p4 rf_n4 lo0_4 lo90_4 lo180_4 lo270_4 if_ip4 if_in4 if_qp4 if_qn4 vcm iq_mixer
rrf_p4 rf_rail rf_p4 50
rrf_n4 rf_rail rf_n4 50
rif_i4 if_ip4 if_in4 10k
cif_i4 if_ip4 if_in4 2p
rif_q4 if_qp4 if_qn4 10k
cif_q4 if_qp4 if_qn4 2p

.save v(xcore1.o0) v(xcore1.o90) v(xcore1.o180) v(xcore1.o270) v(lo0_1) v(lo90_1) v(lo180_1) v(lo270_1)
+ v(xcore2.o0) v(xcore2.o90) v(xcore2.o180) v(xcore2.o270) v(lo0_2) v(lo90_2) v(lo180_2) v(lo270_2)
+ v(xcore3.o0) v(xcore3.o90) v(xcore3.o180) v(xcore3.o270) v(lo0_3) v(lo90_3) v(lo180_3) v(lo270_3)
+ v(xcore4.o0) v(xcore4.o90) v(xcore4.o180) v(xcore4.o270) v(lo0_4) v(lo90_4) v(lo180_4) v(lo270_4)

.control
set num_threads=1
set wr_vecnames

* the last periods, from one period early: ngspice saves from the first
* step at or after the start
let t_stop = (settle_c + record_c)/flo
let t_start = t_stop - (record_c + 1)/flo
tran 1p $&t_stop $&t_start 4p

let o0_1 = v(xcore1.o0)
let o90_1 = v(xcore1.o90)
let o180_1 = v(xcore1.o180)
let o270_1 = v(xcore1.o270)
let o0_2 = v(xcore2.o0)
let o90_2 = v(xcore2.o90)
let o180_2 = v(xcore2.o180)
let o270_2 = v(xcore2.o270)
let o0_3 = v(xcore3.o0)
let o90_3 = v(xcore3.o90)
let o180_3 = v(xcore3.o180)
let o270_3 = v(xcore3.o270)
let o0_4 = v(xcore4.o0)
let o90_4 = v(xcore4.o90)
let o180_4 = v(xcore4.o180)
let o270_4 = v(xcore4.o270)
wrdata drivers.dat o0_1 o90_1 o180_1 o270_1 lo0_1 lo90_1 lo180_1 lo270_1
+ o0_2 o90_2 o180_2 o270_2 lo0_2 lo90_2 lo180_2 lo270_2
+ o0_3 o90_3 o180_3 o270_3 lo0_3 lo90_3 lo180_3 lo270_3
+ o0_4 o90_4 o180_4 o270_4 lo0_4 lo90_4 lo180_4 lo270_4
.endc
.end
