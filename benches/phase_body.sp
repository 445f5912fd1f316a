* Body of the phase benches: the whole circuit with the LO at lo_emf, RF quiet
* at its pins' bias, gates recorded over eight LO periods after settling.
.param f_rf={f_lo+5e6} rf_amp=0
.csparam flo={f_lo} vdd_c={vdd}
.include ../ip/iq_downmixer.sp
.include fixture.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en_drive 0 {vdd}

.save v(x1.lo0) v(x1.lo90) v(x1.lo180) v(x1.lo270) v(x1.lo_i_p) v(x1.lo_i_n)
+ v(x1.xcore.o0) v(x1.xcore.o90) v(x1.xcore.o180) v(x1.xcore.o270)

* Trapezoidal integration; the reason is given at the transient.
.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_vecnames
let period = 1/flo
let t_start = 72*period
let t_stop = 80*period
let t_step = period/256
* Trapezoidal integration at a 5 ps limit and reltol 1e-3. Against this
* deck with trapezoidal steps of 3 ps at tt (2.40 GHz, no mismatch and
* sample 1) and 2 ps at ss_hot (2.48 GHz), both at reltol 1e-4, it moved
* phase_error_deg by 0.003, 0.003 and 0.008 deg and hd3_filter_dbc by at
* most 0.03 dB; Gear at 4 ps and reltol 1e-4 moved them by 0.007, 0.011 and
* 0.022 deg and 0.11 dB, in 171 to 196 CPU-s against 91 to 111.
tran $&t_step $&t_stop $&t_start 5p

let lo0 = v(x1.lo0)
let lo90 = v(x1.lo90)
let lo180 = v(x1.lo180)
let lo270 = v(x1.lo270)
wrdata phase.dat lo0 lo90 lo180 lo270

* gate swing, the smallest of the four
let swing = vector(4)
let swing[0] = maximum(lo0) - minimum(lo0)
let swing[1] = maximum(lo90) - minimum(lo90)
let swing[2] = maximum(lo180) - minimum(lo180)
let swing[3] = maximum(lo270) - minimum(lo270)
let gate_swing_share = vecmin(swing)/vdd_c
echo "gate_swing_share = $&gate_swing_share"

* fundamental and third harmonic over whole periods
linearize
let n = length(time)
let t = time[0,n-2]
let w = 2*pi*flo
let x = v(x1.lo_i_p)[0,n-2] - v(x1.lo_i_n)[0,n-2]
let a1 = 2*mean(x*cos(w*t))
let b1 = 2*mean(x*sin(w*t))
let a3 = 2*mean(x*cos(3*w*t))
let b3 = 2*mean(x*sin(3*w*t))
let filter_input_mv = 1e3*sqrt(a1^2 + b1^2)
let hd3_filter_dbc = 20*log10(sqrt(a3^2 + b3^2)/sqrt(a1^2 + b1^2))
echo "filter_input_mv = $&filter_input_mv"
echo "hd3_filter_dbc = $&hd3_filter_dbc"

* peak amplitude at each driver input
foreach phase 0 90 180 270
  let y = v(x1.xcore.o{$phase})[0,n-2]
  let ya = 2*mean(y*cos(w*t))
  let yb = 2*mean(y*sin(w*t))
  let amplitude = 1e3*sqrt(ya^2 + yb^2)
  echo "driver_input_{$phase}_mv = $&amplitude"
end
.endc
.end
