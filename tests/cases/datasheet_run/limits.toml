# A locked part for the datasheet writer's tests: two corners, a binding, a stretch, a mismatch
# and an area row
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

[[spec]]
name = "rxp"
figure = "xport.rxp"
cell = "dccii"
max = 100
unit = "ohm"
at = {vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "ry"
figure = "yport.ry"
cell = "dccii"
unit = "kohm"
stretch = true

[[spec]]
name = "alpha_p_mc"
figure = "itransfer.alpha_p"
cell = "dccii"
min = 0.97
max = 1.02
samples = 40
statistic = "3sigma"
stretch = true

[[spec]]
name = "vos_p"
figure = "offset.vos_p"
cell = "dccii"
max = 3
unit = "mV"
samples = 40
statistic = "sigma"
stretch = true

[[spec]]
name = "area"
figure = "dccii.area_um2"
max = 20000
unit = "um2"
stretch = true
