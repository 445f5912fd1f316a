lo_core driven at the filter input, mixer switch gates as load

.param f_lo=2.44e9
.param level=0.3
.param emf='level*1.2'

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vfrequency frequency 0 {f_lo}

* driver bias: the PMOS diode that bias_enable holds at 40 uA
xdiode vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
ibias vbp 0 40u
vpd pd 0 0

* buffer output: about 150 ohm per side at its common mode
* The EMF is 1.2 times the level so that the filter input sees the level.
vcommon common 0 0.85
vlo_p source_p common sin(0 {emf/2} {f_lo})
vlo_n source_n common sin(0 {-emf/2} {f_lo})
rsource_p source_p i_p 150
rsource_n source_n i_n 150
rcenter common cm 75

xcore vdd_core 0 i_p i_n cm lo0 lo90 lo180 lo270 vbp pd lo_core

* two mixer switch gates and 15 fF of wire on each phase
vswitch channel 0 0.25
xswitch0a channel lo0 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch0b channel lo0 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire0 lo0 0 15f
xswitch90a channel lo90 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch90b channel lo90 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire90 lo90 0 15f
xswitch180a channel lo180 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch180b channel lo180 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire180 lo180 0 15f
xswitch270a channel lo270 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch270b channel lo270 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire270 lo270 0 15f

.options method=trap reltol=1e-3
.save v(vdd) v(frequency) v(i_p) v(i_n) v(xcore.o0) v(xcore.o90) v(xcore.o180) v(xcore.o270)
+ v(lo0) v(lo90) v(lo180) v(lo270) i(vcore)

.control
set num_threads=1

* settle 20 ns from the operating point, then measure over five LO periods
* Trapezoidal integration at a 4 ps limit and reltol 1e-3 moved
* phase_error_deg by 0.002 deg against trapezoidal 1 ps steps at reltol 1e-4
* on the extracted core at tt and 2.40 GHz, where Gear at 2 ps and reltol
* 1e-4 moved it by 0.001 deg, and took 64 CPU-s against 128.
* One transient at the nominal level: core_phase_band reruns this deck at
* every corner and LO frequency, and the LO range is held on the whole
* circuit by the phase_range bench.
let t_stop = 20e-9
tran 4p $&t_stop 0 4p
let period = 1/v(frequency)[0]
let t_start = t_stop - 5*period
let v_half = 0.5*v(vdd)[0]
let v_low = 0.1*v(vdd)[0]
let v_high = 0.9*v(vdd)[0]

* levels at the filter and at the driver inputs
let drive = v(i_p) - v(i_n)
meas tran drive_pp pp drive from=$&t_start to=$&t_stop
meas tran in0_pp pp v(xcore.o0) from=$&t_start to=$&t_stop
meas tran in90_pp pp v(xcore.o90) from=$&t_start to=$&t_stop
meas tran in180_pp pp v(xcore.o180) from=$&t_start to=$&t_stop
meas tran in270_pp pp v(xcore.o270) from=$&t_start to=$&t_stop

* gate swing
meas tran lo0_min min v(lo0) from=$&t_start to=$&t_stop
meas tran lo0_max max v(lo0) from=$&t_start to=$&t_stop
meas tran lo90_min min v(lo90) from=$&t_start to=$&t_stop
meas tran lo90_max max v(lo90) from=$&t_start to=$&t_stop
meas tran lo180_min min v(lo180) from=$&t_start to=$&t_stop
meas tran lo180_max max v(lo180) from=$&t_start to=$&t_stop
meas tran lo270_min min v(lo270) from=$&t_start to=$&t_stop
meas tran lo270_max max v(lo270) from=$&t_start to=$&t_stop

* 10-90% edges
meas tran rise0_start when v(lo0)=$&v_low rise=1 td=$&t_start
meas tran rise0_end when v(lo0)=$&v_high rise=1 td=$&rise0_start
meas tran fall0_start when v(lo0)=$&v_high fall=1 td=$&t_start
meas tran fall0_end when v(lo0)=$&v_low fall=1 td=$&fall0_start
meas tran rise90_start when v(lo90)=$&v_low rise=1 td=$&t_start
meas tran rise90_end when v(lo90)=$&v_high rise=1 td=$&rise90_start
meas tran fall90_start when v(lo90)=$&v_high fall=1 td=$&t_start
meas tran fall90_end when v(lo90)=$&v_low fall=1 td=$&fall90_start
meas tran rise180_start when v(lo180)=$&v_low rise=1 td=$&t_start
meas tran rise180_end when v(lo180)=$&v_high rise=1 td=$&rise180_start
meas tran fall180_start when v(lo180)=$&v_high fall=1 td=$&t_start
meas tran fall180_end when v(lo180)=$&v_low fall=1 td=$&fall180_start
meas tran rise270_start when v(lo270)=$&v_low rise=1 td=$&t_start
meas tran rise270_end when v(lo270)=$&v_high rise=1 td=$&rise270_start
meas tran fall270_start when v(lo270)=$&v_high fall=1 td=$&t_start
meas tran fall270_end when v(lo270)=$&v_low fall=1 td=$&fall270_start

* quadrature from mid-supply crossings, both half periods of four periods
let error_sum = 0
let count = 0
while count < 4
  let edge = count + 1
  meas tran i_rise when v(lo0)=$&v_half rise=$&edge td=$&t_start
  let quarter_before = i_rise - period/4
  meas tran i_fall when v(lo180)=$&v_half fall=1 td=$&quarter_before
  meas tran q_rise when v(lo90)=$&v_half rise=1 td=$&i_rise
  meas tran q_fall when v(lo270)=$&v_half fall=1 td=$&i_rise
  meas tran j_fall when v(lo0)=$&v_half fall=1 td=$&i_rise
  let quarter_before = j_fall - period/4
  meas tran j_rise when v(lo180)=$&v_half rise=1 td=$&quarter_before
  meas tran p_fall when v(lo90)=$&v_half fall=1 td=$&j_fall
  meas tran p_rise when v(lo270)=$&v_half rise=1 td=$&j_fall
  let i_time = (i_rise + i_fall + j_fall + j_rise)/4
  let q_time = (q_rise + q_fall + p_fall + p_rise)/4
  let error_sum = error_sum + (q_time - i_time)/period*360 - 90
  let count = count + 1
end

meas tran idd avg i(vcore) from=$&t_start to=$&t_stop

* worst of four, gathered into one vector
let gather = vector(4)
let gather[0] = lo0_min
let gather[1] = lo90_min
let gather[2] = lo180_min
let gather[3] = lo270_min
let worst_low = vecmax(gather)
let gather[0] = lo0_max
let gather[1] = lo90_max
let gather[2] = lo180_max
let gather[3] = lo270_max
let worst_high = vecmin(gather)
let gather[0] = in0_pp
let gather[1] = in90_pp
let gather[2] = in180_pp
let gather[3] = in270_pp
let in_lowest_mv = 1e3*vecmin(gather)/2
let gather[0] = rise0_end - rise0_start
let gather[1] = rise90_end - rise90_start
let gather[2] = rise180_end - rise180_start
let gather[3] = rise270_end - rise270_start
let rise_ps = 1e12*vecmax(gather)
let gather[0] = fall0_end - fall0_start
let gather[1] = fall90_end - fall90_start
let gather[2] = fall180_end - fall180_start
let gather[3] = fall270_end - fall270_start
let fall_ps = 1e12*vecmax(gather)
let phase_error = error_sum/4

let drive_peak_mv = 1e3*drive_pp/2
let in0_peak_mv = 1e3*in0_pp/2
let in90_peak_mv = 1e3*in90_pp/2
let in180_peak_mv = 1e3*in180_pp/2
let in270_peak_mv = 1e3*in270_pp/2
let idd_driver_ma = -1e3*idd/4
let power_driver_mw = -1e3*idd*v(vdd)[0]/4
echo "drive_peak_mv = $&drive_peak_mv"
echo "in0_peak_mv = $&in0_peak_mv"
echo "in90_peak_mv = $&in90_peak_mv"
echo "in180_peak_mv = $&in180_peak_mv"
echo "in270_peak_mv = $&in270_peak_mv"
echo "lo0_min_v = $&lo0_min"
echo "lo0_max_v = $&lo0_max"
echo "lo90_min_v = $&lo90_min"
echo "lo90_max_v = $&lo90_max"
echo "lo180_min_v = $&lo180_min"
echo "lo180_max_v = $&lo180_max"
echo "lo270_min_v = $&lo270_min"
echo "lo270_max_v = $&lo270_max"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "phase_error_deg = $&phase_error"
echo "idd_driver_ma = $&idd_driver_ma"
echo "power_driver_mw = $&power_driver_mw"
.endc
.end
