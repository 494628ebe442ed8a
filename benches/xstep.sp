xstep: x-port loop stability under the rated 0.2 pF load (own rows ring_p, ring_n, mV)
* Each x port carries its 10 kohm load and the rated 0.2 pF of user wiring to {vcm}. A 10 uA current
* step enters xp at 20 ns and xn at 220 ns; a port whose super-source-follower loop is stable has
* settled 100 ns later (its step is under 1 mV), one that rings or oscillates has not. The figure is
* the peak-to-peak of Vx over 120 ns to 200 ns after its step (mV).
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
meas tran xp_lo min v(xp) from=140n to=220n
meas tran xp_hi max v(xp) from=140n to=220n
meas tran xn_lo min v(xn) from=340n to=420n
meas tran xn_hi max v(xn) from=340n to=420n
let ring_p = (xp_hi - xp_lo)*1e3
let ring_n = (xn_hi - xn_lo)*1e3
print ring_p ring_n
.endc
.end
