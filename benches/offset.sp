offset: y-to-x offset V(x) - V(y) at DC (rows vos_p, vos_n, mV; signoff draws the mismatch samples)
* y at {vcm} from an ideal source; each x port loaded by 10 kohm, z by 1 kohm to {vcm}.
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
let vos_p = (v(xp) - v(y))*1e3
let vos_n = (v(xn) - v(y))*1e3
print vos_p vos_n
.endc
.end
