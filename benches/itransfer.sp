itransfer: current transfer x to z at 1 MHz and its -3 dB frequency (rows alpha_p, alpha_n; bw_p, bw_n in MHz)
* Currents into the terminals: Iz = alpha_p Ixp - alpha_n Ixn. Each x port is driven in turn by a
* 1 A ac current source; z is loaded by 1 kohm and each x port by 10 kohm to {vcm}.
* bw: first fall of |Iz/Ix| 3 dB below its 1 MHz value over 1 MHz to 20 GHz.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Ixp 0 xp dc 0 ac 1
Ixn 0 xn dc 0 ac 0
* sense sources: i(vsxp), i(vsxn), i(vsz) are the currents into the terminals
Vsxp xp pxp 0
Vsxn xn pxn 0
Vsz z pz 0
Xdut y pxp pxn pz vdd vss dccii
* Start the reference as the bias cell's own benches do (docs/design.md, section 12.3): no gmin
* stepping, and e1 and n2 near their operating point.
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.option keepopinfo
.control
set num_threads=1
ac dec 40 1meg 20g
* REFERENCE: M5's gate at the first ac analysis's operating point, which keepopinfo keeps
setplot op1
let vbias = v(xdut.ibias)
print vbias
setplot ac1
let hp = i(vsz)/i(vsxp)
let alpha_p = real(hp[0])
let gp = db(hp) - db(hp[0])
meas ac f3db_p when gp=-3 fall=1
let bw_p = f3db_p/1e6
print alpha_p bw_p
alter ixp acmag=0
alter ixn acmag=1
ac dec 40 1meg 20g
let hn = -i(vsz)/i(vsxn)
let alpha_n = real(hn[0])
let gn = db(hn) - db(hn[0])
meas ac f3db_n when gn=-3 fall=1
let bw_n = f3db_n/1e6
print alpha_n bw_n
.endc
.end
