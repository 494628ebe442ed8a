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
* Solve to a reltol of 1e-5. Each figure is a difference of currents some fifty times larger, which
* the configuration's 1e-4 leaves a few nA loose: push_n at tt read 1.1432 and 1.1402 % on two
* extractions of one layout, and 1.14325 % on both at 1e-5.
.option reltol=1e-5
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.control
set num_threads=1
* Sweep each drive from the port's rest to 40 uA either way in two steps. Each step starts from the
* one before, which keeps the reference on its running branch: separate operating points start
* afresh, and at a reltol of 1e-6 one of them settled in the reference's zero state (ss -40 C
* 1.62 V, 40 uA pulled, on the schematic).
* XP DRIVEN
* Open the driven port's load with 1 Tohm, the floor that rshunt gives every node anyway. At
* rest a 10 kohm there carries (Vx - vcm) / 10 kohm, about 3 % of 40 uA, and while pulling it
* would supply part of the port's current.
alter rxp = 1e12
dc ixp 0 40u 20u
let last = length(i(vsz)) - 1
let push_p = abs((i(vsz)[last] - i(vsz)[0]) - (i(vsxp)[last] - i(vsxp)[0]))/40u*100
* REFERENCE: the least of M5's gate over every point of the four sweeps
let vb = vecmin(v(xdut.ibias))
set vbias = $&vb
print push_p
dc ixp 0 -40u -20u
let last = length(i(vsz)) - 1
let pull_p = abs((i(vsz)[last] - i(vsz)[0]) - (i(vsxp)[last] - i(vsxp)[0]))/40u*100
let vb = min(vecmin(v(xdut.ibias)), $vbias)
set vbias = $&vb
print pull_p
* XN DRIVEN
alter rxp = 10k
alter rxn = 1e12
dc ixn 0 40u 20u
let last = length(i(vsz)) - 1
let push_n = abs((i(vsz)[last] - i(vsz)[0]) + (i(vsxn)[last] - i(vsxn)[0]))/40u*100
let vb = min(vecmin(v(xdut.ibias)), $vbias)
set vbias = $&vb
print push_n
dc ixn 0 -40u -20u
let last = length(i(vsz)) - 1
let pull_n = abs((i(vsz)[last] - i(vsz)[0]) + (i(vsxn)[last] - i(vsxn)[0]))/40u*100
print pull_n
let vb = min(vecmin(v(xdut.ibias)), $vbias)
let vbias = vb
print vbias
.endc
.end
