# One corner and the shortest benches, for the shared study on a PostgreSQL server
# (tests/test_postgres.py): the x-port resistances and the supply current at tt 1.8 V.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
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
