xport: x port resistance |Vx/Ix| at 1 MHz, y at signal ground (rows rxp, rxn, ohm)
* Each x port is driven in turn by a 1 A ac current source; both carry their 10 kohm load to {vcm},
* which lies outside the 0 V sense sources, so Ix is the terminal's own current.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Ixp 0 xp dc 0 ac 1
Ixn 0 xn dc 0 ac 0
* sense sources: i(vsxp) and i(vsxn) are the currents into the x terminals
Vsxp xp pxp 0
Vsxn xn pxn 0
Xdut y pxp pxn z vdd vss dccii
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
let rxp = abs(v(xp)/i(vsxp))
print rxp
alter ixp acmag=0
alter ixn acmag=1
ac lin 1 1meg 1meg
let rxn = abs(v(xn)/i(vsxn))
print rxn
.endc
.end
