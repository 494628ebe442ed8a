xstep: x-port loop damping and stability under the rated 0.2 pF load (own rows damp_p, damp_n; ring_p, ring_n, mV)
* Each x port carries its 10 kohm load and the rated 0.2 pF of user wiring to {vcm}. A 10 uA current
* step enters xp at 20 ns and xn at 220 ns; each port has 200 ns before the other port's step.
* damp: the second extreme of Vx over the first, both taken about the settled value (10 uA times
* Rx), within 40 ns of the step; 0 where the response has no second extreme (design review DR14).
* A ratio of 0.2 is a damping ratio of 0.46 in a second-order loop.
* ring: the peak-to-peak of Vx over 120 ns to 200 ns after its step (a port that oscillates).
.include $ROOT/benches/bias_model.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Cxp xp cm 0.2p
Cxn xn cm 0.2p
Rz z cm 1k
Ixp 0 xp dc 0 pulse(0 10u 20n 0.1n 0.1n 1u 2u)
Ixn 0 xn dc 0 pulse(0 10u 220n 0.1n 0.1n 1u 2u)
Xdut y xp xn z ibias vdd vss dccii
Xbias ibias vdd vss bias_model
.control
set num_threads=1
tran 0.02n 420n
* SETTLED VALUES
meas tran xp_end avg v(xp) from=180n to=220n
meas tran xn_end avg v(xn) from=380n to=420n
* FIRST AND SECOND EXTREMES
meas tran xp_first max v(xp) from=20n to=60n
meas tran xp_first_at max_at v(xp) from=20n to=60n
meas tran xp_second min v(xp) from=$&xp_first_at to=60n
meas tran xn_first max v(xn) from=220n to=260n
meas tran xn_first_at max_at v(xn) from=220n to=260n
meas tran xn_second min v(xn) from=$&xn_first_at to=260n
* An overshoot under 1 uV counts as 1 uV, so that a port with no overshoot reads 0, not 0/0.
let e1_p = max(xp_first - xp_end, 1e-6)
let e2_p = max(xp_end - xp_second, 0)
let damp_p = e2_p/e1_p
let e1_n = max(xn_first - xn_end, 1e-6)
let e2_n = max(xn_end - xn_second, 0)
let damp_n = e2_n/e1_n
print damp_p damp_n
* RING
meas tran xp_lo min v(xp) from=140n to=220n
meas tran xp_hi max v(xp) from=140n to=220n
meas tran xn_lo min v(xn) from=340n to=420n
meas tran xn_hi max v(xn) from=340n to=420n
let ring_p = (xp_hi - xp_lo)*1e3
let ring_n = (xn_hi - xn_lo)*1e3
print ring_p ring_n
.endc
.end
