yport: y port resistance |Vy/Iy| at 1 MHz (row ry, kohm)
* y driven by an ideal source at {vcm} with ac 1 through a 0 V sense source; each x port loaded
* by 10 kohm, z by 1 kohm to {vcm}.
.include $ROOT/benches/bias_model.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 dc {vcm} ac 1
* sense source: i(vsy) is the current into the y terminal
Vsy y py 0
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Xdut py xp xn z ibias vdd vss dccii
Xbias ibias vdd vss bias_model
.control
set num_threads=1
ac lin 1 1meg 1meg
let ry = abs(v(y)/i(vsy))/1e3
print ry
.endc
.end
