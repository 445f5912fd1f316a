lo_driver self-bias loops, return ratio of each gain stage
.include ../ip/lo_driver.sp

.param f_lo=2.44e9

vdd vdd 0 {vdd}

vpd pd 0 0

* driver bias: the PMOS diode that bias_enable holds at 40 uA, one for each
* copy of the driver, so that no signal passes between copies on vbp
xdiode1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
ibias1 vbp1 0 40u
xdiode2 vbp2 vbp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
ibias2 vbp2 0 40u
xdiode3 vbp3 vbp3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
ibias3 vbp3 0 40u
xdiode4 vbp4 vbp4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
ibias4 vbp4 0 40u

* filter phase: about 600 ohm at the buffer's common mode
vcommon common 0 0.85
vsignal signal 0 dc 0.85 ac 1
vswitch channel 0 0.25

* Each stage's loop is opened where its rhigh leaves the stage output, by
* voltage injection without cutting the cell: a copy of that rhigh feeds the
* NMOS gate from a source that adds the injected signal and cancels the
* stage output's share, so the gate sees the injection in place of the
* output. The copy must stay equal to the feedback rhigh in lo_driver.
* return ratio T = -v(stage)/v(injection)
xloop1 vdd 0 in_loop1 out_loop1 vbp1 pd lo_driver
rloop1 common in_loop1 600
eheld1 held_in1 0 xloop1.stage1 0 1
rheld1 held_in1 held1 1
cheld1 held1 0 1
vinject1 inject1 0 dc 0 ac 1
bcancel1 cancel1 0 v = v(inject1) + v(xloop1.ngate1) - v(xloop1.stage1) + v(held1)
xcopy1 cancel1 xloop1.ngate1 0 rhigh w=0.5u l=33.8u b=0

xloop2 vdd 0 in_loop2 out_loop2 vbp2 pd lo_driver
rloop2 common in_loop2 600
eheld2 held_in2 0 xloop2.stage2 0 1
rheld2 held_in2 held2 1
cheld2 held2 0 1
vinject2 inject2 0 dc 0 ac 1
bcancel2 cancel2 0 v = v(inject2) + v(xloop2.ngate2) - v(xloop2.stage2) + v(held2)
xcopy2 cancel2 xloop2.ngate2 0 rhigh w=0.5u l=33.8u b=0

xloop3 vdd 0 in_loop3 out_loop3 vbp3 pd lo_driver
rloop3 common in_loop3 600
eheld3 held_in3 0 xloop3.stage3 0 1
rheld3 held_in3 held3 1
cheld3 held3 0 1
vinject3 inject3 0 dc 0 ac 1
bcancel3 cancel3 0 v = v(inject3) + v(xloop3.ngate3) - v(xloop3.stage3) + v(held3)
xcopy3 cancel3 xloop3.ngate3 0 rhigh w=0.5u l=33.8u b=0

* closed loops, for the small-signal gain
xgain vdd 0 in_gain out_gain vbp4 pd lo_driver
rgain signal in_gain 600

* two mixer switch gates and 15 fF of wire on every output
xswitch1a channel out_loop1 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch1b channel out_loop1 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire1 out_loop1 0 15f
xswitch2a channel out_loop2 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch2b channel out_loop2 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire2 out_loop2 0 15f
xswitch3a channel out_loop3 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch3b channel out_loop3 channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire3 out_loop3 0 15f
xswitch4a channel out_gain channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitch4b channel out_gain channel 0 sg13_lv_nmos w=16u l=0.13u ng=8
cwire4 out_gain 0 15f

.options method=gear reltol=1e-4
.save v(inject1) v(inject2) v(inject3)
+ v(xloop1.stage1) v(xloop2.stage2) v(xloop3.stage3)
+ v(in_gain) v(xgain.stage1) v(xgain.stage2) v(xgain.stage3)

.control
set num_threads=1

* small-signal gain from the driver input
ac lin 1 2.44e9 2.44e9
let gain1_flo = mag(v(xgain.stage1)/v(in_gain))
let gain12_flo = mag(v(xgain.stage2)/v(in_gain))
let gain123_flo = mag(v(xgain.stage3)/v(in_gain))
echo "gain1_flo = $&gain1_flo"
echo "gain12_flo = $&gain12_flo"
echo "gain123_flo = $&gain123_flo"
ac lin 1 2.48e9 2.48e9
let gain12_2g48 = mag(v(xgain.stage2)/v(in_gain))
echo "gain12_2g48 = $&gain12_2g48"

* return ratios; the margin is the worst over every unity-gain crossing
ac dec 40 1e4 1e11
let margins = vector(3)
foreach stage 1 2 3
  let return = -v(xloop{$stage}.stage{$stage})/v(inject{$stage})
  let magnitude = db(return)
  let angle = 180/pi*cph(return)
  let low_gain = magnitude[0]
  let worst = 360
  let first = 0
  let point = 1
  while point < length(magnitude)
    if magnitude[point-1] >= 0 and magnitude[point] < 0
      let share = magnitude[point-1]/(magnitude[point-1] - magnitude[point])
      let crossing_angle = angle[point-1] + share*(angle[point] - angle[point-1])
      let margin = 180 + crossing_angle
      let margin = margin - 360*floor((margin + 180)/360)
      if margin < worst
        let worst = margin
      end
      if first = 0
        let first = frequency[point-1] + share*(frequency[point] - frequency[point-1])
      end
    end
    let point = point + 1
  end
  let crossing_mhz = real(first)/1e6
  let margins[{$stage}-1] = worst
  echo "stage{$stage}_loop_gain_db = $&low_gain"
  echo "stage{$stage}_crossing_mhz = $&crossing_mhz"
  echo "stage{$stage}_margin_deg = $&worst"
end
let phase_margin = vecmin(margins)
echo "phase_margin_deg = $&phase_margin"
.endc
.end
