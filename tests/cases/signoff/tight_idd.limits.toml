# One corner of the specification and two of its rows, with idd tightened to 300 uA
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.9}

[[spec]]
name = "rxn"
figure = "xport.rxn"
max = 100
at = {vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "idd"
figure = "supply.idd"
max = 300
at = {vdd = [1.62, 1.8, 1.98]}
