include = "datasheet_run/limits.toml"

[[spec]]
name = "damp_p"
figure = "xstep.damp_p"
cell = "dccii"
max = 0.2
at = {vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "apf_gain"
figure = "apf.gain_dev"
cell = "apf"
max = 1
unit = "dB"

[[spec]]
name = "bias_startup_fast"
figure = "startup_fast.iout_ratio"
cell = "bias"
min = 0.95
stretch = true
