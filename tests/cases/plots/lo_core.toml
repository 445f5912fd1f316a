# A cut-down configuration of the drawn core, for tests/test_plots.py.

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
name = "core"
deck = "benches/core.sp"

[[bench]]
name = "rules"
command = "make --no-print-directory -s rules"
cell = "lo_core"
no_corners = "a geometric check"

[[spec]]
name = "core_phase_band"
figure = "core.phase_error_deg"
min = -3
max = 3
unit = "deg"
about = "quadrature of the extracted core"

[[spec]]
name = "tie_distance"
figure = "rules.largest_tie_distance_um"
max = 20
unit = "um"
about = "largest distance to a substrate tie"
