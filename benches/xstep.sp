xstep: x-port loop damping and stability under the rated 0.2 pF load (own rows damp_p, damp_n; ring_p, ring_n, mV)
* Each x port carries its 10 kohm load and the rated 0.2 pF of user wiring to {vcm}. A 10 uA current
* step enters xp at 10 ns and xn at 110 ns; each port has 100 ns before the other port's step.
* damp: the second extreme of Vx over the first, both taken about the settled value (10 uA times
* Rx), within 40 ns of the step; 0 where the response has no second extreme (design review DR14).
* A ratio of 0.2 is a damping ratio of 0.46 in a second-order loop.
* ring: the peak-to-peak of Vx over 60 ns to 100 ns after its step (a port that oscillates).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Cxp xp cm 0.2p
Cxn xn cm 0.2p
Rz z cm 1k
Ixp 0 xp dc 0 pulse(0 10u 10n 0.1n 0.1n 1u 2u)
Ixn 0 xn dc 0 pulse(0 10u 110n 0.1n 0.1n 1u 2u)
Xdut y xp xn z vdd vss dccii
* Start the reference as the bias cell's own benches do (docs/design.md, section 12.3): no gmin
* stepping, and e1 and n2 near their operating point.
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.control
set num_threads=1
* SETTLED VALUES
* Take them from operating points with the steps' currents applied, xp's alone and then both, as
* the transient has them: Vx is still a few uV off 100 ns after its step, against a second extreme
* of about 100 uV. Keep the two points apart: with wire resistance each port's current moves the
* other's Vx by tens of uV. The lines after tran read them from the plots op1 and op2.
alter @ixp[dc] = 10u
op
let xp_end = v(xp)
let vbias_p = v(xdut.ibias)
alter @ixn[dc] = 10u
op
let xn_end = v(xn)
let vbias_n = v(xdut.ibias)
alter @ixp[dc] = 0
alter @ixn[dc] = 0
* Keep the largest step at 0.2 ns or under: ngspice steps at that limit throughout, and at 0.5 ns
* the extremes are sampled too coarsely for damp. Against 0.1 ns, 0.2 ns moves damp by 0.3 % and
* ring by 0.1 uV at most at three corner points on the resistive netlist, in 30 % less time.
tran 0.2n 210n
* FIRST AND SECOND EXTREMES
meas tran xp_first max v(xp) from=10n to=50n
meas tran xp_first_at max_at v(xp) from=10n to=50n
meas tran xp_second min v(xp) from=$&xp_first_at to=50n
meas tran xn_first max v(xn) from=110n to=150n
meas tran xn_first_at max_at v(xn) from=110n to=150n
meas tran xn_second min v(xn) from=$&xn_first_at to=150n
* An overshoot under 1 uV counts as 1 uV, so that a port with no overshoot reads 0, not 0/0.
let e1_p = max(xp_first - op1.xp_end, 1e-6)
let e2_p = max(op1.xp_end - xp_second, 0)
let damp_p = e2_p/e1_p
let e1_n = max(xn_first - op2.xn_end, 1e-6)
let e2_n = max(op2.xn_end - xn_second, 0)
let damp_n = e2_n/e1_n
print damp_p damp_n
* REFERENCE: the least of M5's gate at both operating points and over the transient
let vbias = min(min(op1.vbias_p, op2.vbias_n), vecmin(v(xdut.ibias)))
print vbias
* RING
meas tran xp_lo min v(xp) from=70n to=110n
meas tran xp_hi max v(xp) from=70n to=110n
meas tran xn_lo min v(xn) from=170n to=210n
meas tran xn_hi max v(xn) from=170n to=210n
let ring_p = (xp_hi - xp_lo)*1e3
let ring_n = (xn_hi - xn_lo)*1e3
print ring_p ring_n
.endc
.end
