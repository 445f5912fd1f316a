lo_buffer and bias_enable into the polyphase filter
.param f_lo=2.44e9 lo_emf=0.4 en_level={vdd}
.csparam flo={f_lo}
.include ../ip/ppf2.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* IBIAS: 50 uA mirrored onto VDD; the diode side hangs on vref, so only the
* output device draws from VDD and the pin can open in power-down
* 0.6 uA/um at L 2: within 4% of 50 uA with 0.2 V across the output device
iref ref_gate 0 50u
xref_diode ref_gate ref_gate vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out ibias_source ref_gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8
vibias ibias_source ibias 0

* EN through 1 kohm
ven en_drive 0 {en_level}
ren en_drive en 1k

* LO, 100 ohm differential
vlop lo_p_emf 0 sin(0 {lo_emf/2} {f_lo})
vlon lo_n_emf 0 sin(0 {-lo_emf/2} {f_lo})
rlop lo_p_emf lo_p 50
rlon lo_n_emf lo_n 50

xbias vdd 0 en ibias pd pdb vbn vgb vbp vcm bias_enable
xbuffer vdd 0 lo_p lo_n i_p i_n out_cm vbn vgb lo_buffer
xfilter i_p i_n out_cm out_cm o0 o90 o180 o270 0 ppf2

* driver input load
cl0 o0 0 20f
cl90 o90 0 20f
cl180 o180 0 20f
cl270 o270 0 20f

.save i(vdd) i(vibias) v(i_p) v(i_n) v(o0) v(out_cm) v(vbp) v(vcm) v(vgb) v(ibias)
.save @n.xbuffer.xtail_p.nsg13_lv_nmos[ids] @n.xbuffer.xtail_n.nsg13_lv_nmos[ids]
.save @n.xbuffer.xpair_p.nsg13_lv_nmos[ids]

.control
set num_threads=1
let period = 1/flo
let t_start = 8*period
let t_stop = 16*period
let t_step = period/256
let w = 2*pi*flo

* nominal LO, then both ends of its range; each run settles for eight LO
* periods and is taken over the next eight, so the DFT needs no window
let emf = vector(3)
let emf[0] = 0.4
let emf[1] = 0.3
let emf[2] = 0.6
let k = 0
while k < 3
  let e = emf[k]
  alterparam lo_emf = $&e
  reset
  tran $&t_step $&t_stop $&t_start $&t_step
  linearize
  let n = length(time)
  let t = time[0,n-2]
  let x = v(i_p)[0,n-2] - v(i_n)[0,n-2]
  let a1 = 2*mean(x*cos(w*t))
  let b1 = 2*mean(x*sin(w*t))
  let a3 = 2*mean(x*cos(3*w*t))
  let b3 = 2*mean(x*sin(3*w*t))
  let swing = sqrt(a1^2 + b1^2)
  let hd3 = 20*log10(sqrt(a3^2 + b3^2)/swing)
  let pair = @n.xbuffer.xpair_p.nsg13_lv_nmos[ids]
  let share = (maximum(pair) - minimum(pair))/(2*mean(pair))
  if k = 0
    let tail = mean(@n.xbuffer.xtail_p.nsg13_lv_nmos[ids]) + mean(@n.xbuffer.xtail_n.nsg13_lv_nmos[ids])
    let tail_ma = tail*1e3
    let idd_ma = -mean(i(vdd))*1e3
    let cm_v = mean(v(out_cm))
    let vbp_v = mean(v(vbp))
    let vcm_v = mean(v(vcm))
    let vgb_v = mean(v(vgb))
    let ibias_pin_v = mean(v(ibias))
    let ibias_ua = mean(i(vibias))*1e6
    let phase_mv = (maximum(v(o0)) - minimum(v(o0)))/2*1e3
    echo "swing_v = $&swing"
    echo "hd3_dbc = $&hd3"
    echo "current_share = $&share"
    echo "tail_ma = $&tail_ma"
    echo "idd_ma = $&idd_ma"
    echo "out_cm_v = $&cm_v"
    echo "vbp_v = $&vbp_v"
    echo "vcm_v = $&vcm_v"
    echo "vgb_v = $&vgb_v"
    echo "ibias_pin_v = $&ibias_pin_v"
    echo "ibias_ua = $&ibias_ua"
    echo "phase_amplitude_mv = $&phase_mv"
  end
  if k = 1
    echo "swing_low_emf_v = $&swing"
    echo "hd3_low_emf_dbc = $&hd3"
  end
  if k = 2
    echo "swing_high_emf_v = $&swing"
    echo "hd3_high_emf_dbc = $&hd3"
    echo "current_share_high_emf = $&share"
  end
  destroy all
  let k = k + 1
end

* power-down with the LO driven
alterparam lo_emf = 0.4
alterparam en_level = 0
reset
tran $&t_step $&t_stop $&t_start $&t_step
linearize
let pdown_idd_ua = -mean(i(vdd))*1e6
let pdown_ibias_ua = mean(i(vibias))*1e6
echo "pdown_idd_ua = $&pdown_idd_ua"
echo "pdown_ibias_ua = $&pdown_ibias_ua"
.endc
.end
