yport: y port resistance |Vy/Iy| at 1 MHz (row ry, kohm)
* y driven by an ideal source at {vcm} with ac 1, whose current is the y terminal's own; each x
* port loaded by 10 kohm, z by 1 kohm to {vcm}. Keep y on Vy itself: behind a 0 V sense source the
* extracted conveyor's operating point failed source stepping at 5 of the 10 corners, and at tt
* -40 C the transient fallback left the reference at 0.09 V.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 dc {vcm} ac 1
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Xdut y xp xn z vdd vss dccii
* Start the reference as the bias cell's own benches do (docs/design.md, section 12.3): no gmin
* stepping, and e1 and n2 near their operating point.
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.option keepopinfo
.control
set num_threads=1
ac lin 1 1meg 1meg
* REFERENCE: M5's gate at the first ac analysis's operating point, which keepopinfo keeps
setplot op1
let vbias = v(xdut.ibias)
print vbias
setplot ac1
let ry = abs(v(y)/i(vy))/1e3
print ry
.endc
.end
