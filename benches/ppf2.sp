ppf2 quadrature with its distributed rsil capacitance
.include ../ip/ppf2.sp

* buffer stand-in: 0.3 V peak differential behind 150 ohm a side
vip ip_emf 0 dc 0.85 ac 0.15
vin in_emf 0 dc 0.85 ac -0.15
rsp ip_emf i_p 150
rsn in_emf i_n 150
vcm cm 0 0.85
x1 i_p i_n cm cm o0 o90 o180 o270 0 ppf2

* driver input load
cl0 o0 0 20f
cl90 o90 0 20f
cl180 o180 0 20f
cl270 o270 0 20f

.control
set num_threads=1
ac lin 3 2.40e9 2.48e9
let i = v(o0) - v(o180)
let q = v(o90) - v(o270)
let error = 180/pi*(cph(i) - cph(q)) - 90 + 360
let ratio = db(abs(q)/abs(i))
let phase_amplitude = abs(v(o0))/0.3
let k = 0
while k < 3
  let e = real(error[k])
  let r = real(ratio[k])
  let a = real(phase_amplitude[k])
  echo "ppf2_phase_error_deg = $&e"
  echo "ppf2_iq_ratio_db = $&r"
  echo "ppf2_gain_per_phase = $&a"
  let k = k + 1
end
.endc
.end
