vtransfer: voltage transfer y to x at 1 MHz, in-phase part of Vx/Vy (rows beta_p, beta_n)
* y driven by an ideal source at {vcm} with ac 1; each x port loaded by 10 kohm, z by 1 kohm to {vcm}.
.include $ROOT/benches/bias_model.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 dc {vcm} ac 1
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Xdut y xp xn z ibias vdd vss dccii
Xbias ibias vdd vss bias_model
.control
set num_threads=1
ac lin 1 1meg 1meg
let beta_p = real(v(xp)/v(y))
let beta_n = real(v(xn)/v(y))
print beta_p beta_n
.endc
.end
