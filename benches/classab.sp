classab: class-AB range of the current transfer (own stretch rows, percent)
* A DC current of 40 uA, about twice the feedback device's quiescent current at ss -40 C, is
* pushed into and pulled out of each x port in turn. The driven port carries the ideal source
* alone and the other port its 10 kohm load. Each figure is the error of the change in Iz against
* the change in the driven pin's current, both from the same port's rest, with Iz = Ixp - Ixn,
* in percent of 40 uA.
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
* Solve each operating point to 1e-6. Each figure is a difference of currents some fifty times
* larger, which the configuration's reltol of 1e-4 leaves a few nA loose: push_n at tt read 1.1432
* and 1.1402 % on two extractions of one layout, and 1.14325 % on both at 1e-6.
.option reltol=1e-6
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.control
set num_threads=1
* XP DRIVEN
* Open the driven port's load with 1 Tohm, the floor that rshunt gives every node anyway. At
* rest a 10 kohm there carries (Vx - vcm) / 10 kohm, about 3 % of 40 uA, and while pulling it
* would supply part of the port's current.
alter rxp = 1e12
op
let iz0 = i(vsz)
set iz0 = $&iz0
let ix0 = i(vsxp)
set ix0 = $&ix0
* REFERENCE: the least of M5's gate over the six operating points
let vb = v(xdut.ibias)
set vbias = $&vb
alter ixp dc=40u
op
let push_p = abs((i(vsz) - $iz0) - (i(vsxp) - $ix0))/40u*100
let vb = min(v(xdut.ibias), $vbias)
set vbias = $&vb
print push_p
alter ixp dc=-40u
op
let pull_p = abs((i(vsz) - $iz0) - (i(vsxp) - $ix0))/40u*100
let vb = min(v(xdut.ibias), $vbias)
set vbias = $&vb
print pull_p
* XN DRIVEN
alter ixp dc=0
alter rxp = 10k
alter rxn = 1e12
op
let iz0 = i(vsz)
set iz0 = $&iz0
let ix0 = i(vsxn)
set ix0 = $&ix0
let vb = min(v(xdut.ibias), $vbias)
set vbias = $&vb
alter ixn dc=40u
op
let push_n = abs((i(vsz) - $iz0) + (i(vsxn) - $ix0))/40u*100
let vb = min(v(xdut.ibias), $vbias)
set vbias = $&vb
print push_n
alter ixn dc=-40u
op
let pull_n = abs((i(vsz) - $iz0) + (i(vsxn) - $ix0))/40u*100
print pull_n
let vb = min(v(xdut.ibias), $vbias)
let vbias = vb
print vbias
.endc
.end
