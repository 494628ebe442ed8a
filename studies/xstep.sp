* x-port ringing study: a 10 uA current step into xp, which carries CL to signal ground as user
* wiring would; prints the overshoot of Vxp over its settled step (percent).
Vdd vdd 0 {vdd}
Vy y 0 {vcm}
Xb ib vdd 0 bias_model
Xd y xp xn z ib vdd 0 dccii
Rz z zl 1k
Vz zl 0 {vcm}
Rxn xn xnl 10k
Vxnl xnl 0 {vcm}
CL xp xcl {cl}
Vcl xcl 0 {vcm}
Ixp 0 xp dc 0 pulse(0 10u 20n 0.1n 0.1n 200n 400n)
.control
set num_threads=1
tran 0.02n 150n
meas tran v0 find v(xp) at=19n
meas tran vend find v(xp) at=140n
meas tran vpk min v(xp) from=20n to=140n
meas tran vpk2 max v(xp) from=20n to=140n
let step=vend-v0
let ov1=(vpk-vend)/step*100
let ov2=(vpk2-vend)/step*100
echo "overshoot_low = $&ov1"
echo "overshoot_high = $&ov2"
.endc
.end
