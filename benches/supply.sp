supply: all current drawn from vdd at the operating point, bias model included (row idd, uA)
* y at {vcm} from an ideal source; z by 1 kohm and each x port by 10 kohm to {vcm}.
* The bias model hangs on the same vdd source, so its three branches count in idd.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Xdut y xp xn z vdd vss dccii
* Start the reference as the bias cell's own benches do (docs/design.md, section 12.3): no gmin
* stepping, and e1 and n2 near their operating point.
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.control
set num_threads=1
op
let vbias = v(xdut.ibias)
print vbias
let idd = -i(vdd)*1e6
print idd
.endc
.end
