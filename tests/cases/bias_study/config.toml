# Two corners and the bias cell's rows of signoff/dccii.toml, for the short study of the bias cell
# through the sizer's modules (tests/test_study.py).
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.9}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {vcm = 0.9}

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "startup_fast"
deck = "benches/startup_fast.sp"

[[bench]]
name = "line"
deck = "benches/line.sp"

[[bench]]
name = "bias_match"
deck = "benches/bias_match.sp"

[[spec]]
name = "bias_startup"
figure = "startup.iout_ratio"
cell = "bias"
min = 0.95
stretch = true

[[spec]]
name = "bias_startup_fast"
figure = "startup_fast.iout_ratio"
cell = "bias"
min = 0.95
stretch = true

[[spec]]
name = "bias_line"
figure = "line.line_change"
cell = "bias"
max = 5
unit = "%"
stretch = true

[[spec]]
name = "bias_model_match"
figure = "bias_match.model_error"
cell = "bias"
max = 5
unit = "%"
at = {vdd = [1.62, 1.8, 1.98]}
stretch = true
