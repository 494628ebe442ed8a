classab: class-AB range of the current transfer (own stretch rows, percent)
* A DC current of 40 uA, about twice the feedback device's quiescent current at ss -40 C, is
* pushed into and pulled out of each x port in turn (the other port on its 10 kohm load); the
* figures are the errors of Iz against the ideal Iz = Ixp - Ixn, in percent of the port current.
.include $ROOT/benches/bias_model.sp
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
Xdut y pxp pxn pz ibias vdd vss dccii
Xbias ibias vdd vss bias_model
.control
set num_threads=1
op
let iz0 = i(vsz)
set iz0 = $&iz0
alter ixp dc=40u
op
let push_p = abs((i(vsz) - $iz0 - i(vsxp))/40u)*100
print push_p
alter ixp dc=-40u
op
let pull_p = abs((i(vsz) - $iz0 - i(vsxp))/40u)*100
print pull_p
alter ixp dc=0
alter ixn dc=40u
op
let push_n = abs((i(vsz) - $iz0 + i(vsxn))/40u)*100
print push_n
alter ixn dc=-40u
op
let pull_n = abs((i(vsz) - $iz0 + i(vsxn))/40u)*100
print pull_n
.endc
.end
