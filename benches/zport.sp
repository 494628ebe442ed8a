zport: z port resistance |Vz/Iz| at 1 MHz, x ports and y at signal ground (row rz, kohm)
* A 1 A ac current source drives z beside its 1 kohm load; the 0 V sense source gives the terminal's
* own current. Each x port keeps its 10 kohm DC load and is held at ac ground by 1 F to {vcm},
* so its offset sets no DC current.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Cxp xp cm 1
Cxn xn cm 1
Rz z cm 1k
Iz 0 z dc 0 ac 1
* sense source: i(vsz) is the current into the z terminal
Vsz z pz 0
Xdut y xp xn pz vdd vss dccii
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
let rz = abs(v(z)/i(vsz))/1e3
print rz
.endc
.end
