classab: class-AB range of the current transfer (own stretch rows, percent)
* A DC current of 40 uA, about twice the feedback device's quiescent current at ss -40 C, is
* pushed into and pulled out of each x port in turn (the other port on its 10 kohm load); the
* figures are the errors of Iz against the ideal Iz = Ixp - Ixn, in percent of the port current.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Ixp 0 xp dc 0
Ixn 0 xn dc 0
Vsxp xp pxp 0
Vsxn xn pxn 0
* Iz into the z pin is i(vsz)
Vsz z pz 0
Xdut y pxp pxn pz vdd vss dccii
* Start the reference as the bias cell's own benches do (docs/design.md, section 12.3): no gmin
* stepping, and e1 and n2 near their operating point.
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.control
set num_threads=1
op
let iz0 = i(vsz)
set iz0 = $&iz0
* REFERENCE: the least of M5's gate over the five operating points
let vb = v(xdut.ibias)
set vbias = $&vb
alter ixp dc=40u
op
let push_p = abs((i(vsz) - $iz0 - i(vsxp))/40u)*100
let vb = min(v(xdut.ibias), $vbias)
set vbias = $&vb
print push_p
alter ixp dc=-40u
op
let pull_p = abs((i(vsz) - $iz0 - i(vsxp))/40u)*100
let vb = min(v(xdut.ibias), $vbias)
set vbias = $&vb
print pull_p
alter ixp dc=0
alter ixn dc=40u
op
let push_n = abs((i(vsz) - $iz0 + i(vsxn))/40u)*100
let vb = min(v(xdut.ibias), $vbias)
set vbias = $&vb
print push_n
alter ixn dc=-40u
op
let pull_n = abs((i(vsz) - $iz0 + i(vsxn))/40u)*100
print pull_n
let vb = min(v(xdut.ibias), $vbias)
let vbias = vb
print vbias
.endc
.end
