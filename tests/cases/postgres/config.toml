# The shortest benches, for the shared study on a PostgreSQL server (tests/test_postgres.py): the
# x-port resistances and the supply current at tt 1.8 V, and the conveyor's rows of Rx under
# mismatch at ss_cold, which its design file names for the study.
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
name = "xport"
deck = "benches/xport.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[spec]]
name = "rxp"
figure = "xport.rxp"
cell = "dccii"
max = 100
unit = "ohm"

[[spec]]
name = "rxn"
figure = "xport.rxn"
cell = "dccii"
max = 100
unit = "ohm"

[[spec]]
name = "idd"
figure = "supply.idd"
cell = "dccii"
max = 400
unit = "uA"

[[spec]]
name = "rxp_mc"
figure = "xport.rxp"
cell = "dccii"
max = 100
unit = "ohm"
samples = 40
statistic = "3sigma"
corners = ["ss_cold"]
stretch = true

[[spec]]
name = "rxn_mc"
figure = "xport.rxn"
cell = "dccii"
max = 100
unit = "ohm"
samples = 40
statistic = "3sigma"
corners = ["ss_cold"]
stretch = true
