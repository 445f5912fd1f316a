iq_downmixer model inputs at f_lo: buffer source impedance, driver input admittance, switch resistance
.include ../ip/lo_driver.sp

.param f_lo=2.44e9 lo_emf=0.4
.csparam flo={f_lo} emf={lo_emf}

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* Each circuit has its own bias_enable, so the three share no node but the
* supplies and one .ac run can excite them all together.

* buffer with the fixture's LO source resistance, outputs open
xbias_buffer vdd 0 en_buffer ibias_buffer pd_buffer pdb_buffer vbn_buffer vgb_buffer vbp_buffer vcm_buffer bias_enable
ren_buffer vdd en_buffer 1k
iref_buffer ref_buffer 0 50u
xref_diode_buffer ref_buffer ref_buffer vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out_buffer ibias_buffer ref_buffer vdd vdd sg13_lv_pmos w=80u l=2u ng=8
vlop lo_p 0 {vdd/2}
vlon lo_n 0 {vdd/2}
rlop lo_p lo_p_pin 50
rlon lo_n lo_n_pin 50
xbuffer vdd 0 lo_p_pin lo_n_pin out_p out_n out_cm vbn_buffer vgb_buffer lo_buffer
* iq_downmixer's wire loads on the filter input
cwbufp out_p 0 5f
cwbufn out_n 0 5f
* unit current into each side, in opposite phase
itest_p 0 out_p dc 0 ac 1
itest_n 0 out_n dc 0 ac 1 180

* the same, driven from the LO with its outputs open
xbias_open vdd 0 en_open ibias_open pd_open pdb_open vbn_open vgb_open vbp_open vcm_open bias_enable
ren_open vdd en_open 1k
iref_open ref_open 0 50u
xref_diode_open ref_open ref_open vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out_open ibias_open ref_open vdd vdd sg13_lv_pmos w=80u l=2u ng=8
vlop_open lo_p_open 0 dc {vdd/2} ac 0.5
vlon_open lo_n_open 0 dc {vdd/2} ac 0.5 180
rlop_open lo_p_open lo_p_pin_open 50
rlon_open lo_n_open lo_n_pin_open 50
xbuffer_open vdd 0 lo_p_pin_open lo_n_pin_open open_p open_n open_cm vbn_open vgb_open lo_buffer
cwopenp open_p 0 5f
cwopenn open_n 0 5f

* schematic lo_driver into one phase of the mixer gates
* The drawn driver sits in the flat extraction of lo_core and cannot be
* reached alone; the extraction's wiring on its input net is in the
* filter that the model reads.
xbias_driver vdd 0 en_driver ibias_driver pd_driver pdb_driver vbn_driver vgb_driver vbp_driver vcm_driver bias_enable
ren_driver vdd en_driver 1k
iref_driver ref_driver 0 50u
xref_diode_driver ref_driver ref_driver vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out_driver ibias_driver ref_driver vdd vdd sg13_lv_pmos w=80u l=2u ng=8
vdrive drive_in 0 dc {vdd/2} ac 1
xdriver vdd 0 drive_in gate vbp_driver pd_driver lo_driver
cwgate gate 0 15f
vgate_off gate_off 0 0
xload 0 rf_load rf_load gate gate_off gate_off gate_off if_load if_load if_load if_load vcm_driver iq_mixer
* RF pins quiet at the fixture's bias, 50 ohm each, here in parallel
vrf_load rf_load_emf 0 {vdd/2}
rrf_load rf_load_emf rf_load 25

* one switch between two mixer IF pins, at the mixer's own bias
* With lo0 and lo180 both on, if_ip reaches if_in through two parallel
* paths of two switches, so the pair reads exactly one switch.
xbias_switch vdd 0 en_switch ibias_switch pd_switch pdb_switch vbn_switch vgb_switch vbp_switch vcm_switch bias_enable
ren_switch vdd en_switch 1k
iref_switch ref_switch 0 50u
xref_diode_switch ref_switch ref_switch vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out_switch ibias_switch ref_switch vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xswitch 0 rf_switch rf_switch vdd 0 vdd 0 ron_p ron_n vcm_switch vcm_switch vcm_switch iq_mixer
vrf_switch rf_switch 0 {vdd/2}
iron ron_n ron_p 100u

.control
set num_threads=1

op
let vcm_mix = v(vcm_switch)
let switch_ohm = (v(ron_p) - v(ron_n))/100e-6
let cm = v(out_cm)
echo "vcm_mix = $&vcm_mix"
echo "switch_ohm = $&switch_ohm"
echo "filter_cm = $&cm"
alter vdrive dc = $&cm

ac lin 1 $&flo $&flo
let source = (v(out_p) - v(out_n))/2
let load = -i(vdrive)/v(drive_in)
* Norton current of one side at the nominal LO
let drive_amp = abs(emf*(v(open_p) - v(open_n))/2/source)
let source_re = real(source)
let source_im = imag(source)
let load_re = real(load)
let load_im = imag(load)
echo "source_re = $&source_re"
echo "source_im = $&source_im"
echo "load_re = $&load_re"
echo "load_im = $&load_im"
echo "drive_amp = $&drive_amp"

* the driver's linear stages at f_lo and 3 f_lo, up to the first inverter's input
let square = v(xdriver.square)/v(drive_in)
let square_re = real(square)
let square_im = imag(square)
echo "square_re = $&square_re"
echo "square_im = $&square_im"
let flo3 = 3*flo
ac lin 1 $&flo3 $&flo3
let square3 = v(xdriver.square)/v(drive_in)
let square3_re = real(square3)
let square3_im = imag(square3)
echo "square3_re = $&square3_re"
echo "square3_im = $&square3_im"
.endc
.end
