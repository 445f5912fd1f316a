# A cut-down configuration of the whole circuit, for tests/test_plots.py.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"

[[bench]]
name = "irr"
deck = "benches/irr.sp"

[[bench]]
name = "phase"
deck = "benches/phase.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "ppf2"
deck = "benches/ppf2.sp"

[[bench]]
name = "model"
command = "python3 -m polyphase.model_bench"
cell = ["bias_enable", "lo_buffer", "lo_core", "iq_mixer"]

[[spec]]
name = "irr_typical"
figure = "irr.irr_db"
min = 30
unit = "dB"
about = "image rejection at typical"
corners = ["tt"]
at = {f_lo = [2.40e9, 2.48e9]}

[[spec]]
name = "irr_band"
figure = "irr.irr_db"
min = 25
unit = "dB"
about = "image rejection over the band"
at = {f_lo = [2.40e9, 2.48e9]}

[[spec]]
name = "gain_band"
figure = "irr.gain_db"
min = -6
unit = "dB"
about = "conversion gain over the band"
at = {f_lo = [2.40e9, 2.48e9]}

[[spec]]
name = "phase_band_mismatch"
figure = "phase.phase_error_deg"
min = -3
max = 3
unit = "deg"
about = "quadrature phase error, mean +/- 3 sigma"
samples = 3
statistic = "3sigma"
at = {f_lo = [2.44e9]}

[[spec]]
name = "wake_time"
figure = "wake.wake_ns"
max = 200
unit = "ns"
about = "wake time"

[[spec]]
name = "ppf2_quadrature"
figure = "ppf2.ppf2_phase_error_deg"
min = -0.3
max = 0.3
unit = "deg"
about = "quadrature of the filter alone"

[[spec]]
name = "model_agreement"
figure = "model.irr_error_db"
min = -2
max = 2
unit = "dB"
about = "model less transistors"
samples = 2

[[spec]]
name = "phase_band_mismatch_stretch"
figure = "phase.phase_error_deg"
min = -1.5
max = 1.5
unit = "deg"
about = "quadrature phase error, mean +/- 3 sigma"
samples = 3
statistic = "3sigma"
stretch = true
at = {f_lo = [2.44e9]}
