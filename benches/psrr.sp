psrr: supply rejection to the x ports at 100 kHz, -20 log10 |Vx/Vdd| (rows psrr_p, psrr_n, dB)
* ac 1 on the supply, which feeds the bias model too; y held at {vcm} by an ideal source;
* each x port loaded by 10 kohm, z by 1 kohm to {vcm}.
Vdd vdd 0 dc {vdd} ac 1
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
.option keepopinfo
.control
set num_threads=1
ac lin 1 100k 100k
* REFERENCE: M5's gate at the first ac analysis's operating point, which keepopinfo keeps
setplot op1
let vbias = v(xdut.ibias)
print vbias
setplot ac1
let psrr_p = -db(v(xp)/v(vdd))
let psrr_n = -db(v(xn)/v(vdd))
print psrr_p psrr_n
.endc
.end
