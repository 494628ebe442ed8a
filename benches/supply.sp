supply: all current drawn from vdd at the operating point, bias model included (row idd, uA)
* y at {vcm} from an ideal source; z by 1 kohm and each x port by 10 kohm to {vcm}.
* The bias model hangs on the same vdd source, so its three branches count in idd.
.include $ROOT/benches/bias_model.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Xdut y xp xn z ibias vdd vss dccii
Xbias ibias vdd vss bias_model
.control
set num_threads=1
op
let idd = -i(vdd)*1e6
print idd
.endc
.end
