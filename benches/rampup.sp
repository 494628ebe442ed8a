rampup: supply current 100 us after a 1 ms ramp of vdd from 0 V, over its DC value (row startup)
* The DC value is the operating point at {vdd}; the transient starts from the all-zero state at
* vdd = 0 (no uic), so a reference or loop that can rest at zero current shows here.
* y stays at {vcm} from an ideal source; each x port by 10 kohm, z by 1 kohm to {vcm}.
.include $ROOT/benches/bias_model.sp
Vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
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
let idd_dc = -i(vdd)
set idd_dc = $&idd_dc
tran 2u 1.1m
* the transient's last point is its stop time, 100 us after the ramp's end
let idd_end = -i(vdd)[length(time) - 1]
let idd_ratio = idd_end/$idd_dc
print idd_ratio
.endc
.end
