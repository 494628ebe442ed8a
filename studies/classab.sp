* class-AB range study: DC sweep of the current into one x port (the other loaded by 10 kohm),
* y at signal ground, z loaded by 1 kohm; prints Vx - Vy and Iz at +-1, 2 and 4 times 20 uA.
* Run with a corner header first (tubas.header.model_header) and the conveyor and bias model after.
Vdd vdd 0 {vdd}
Vy y 0 {vcm}
Xb ib vdd 0 bias_model
Xd y xpp xn z ib vdd 0 dccii
Vmp xp xpp 0
Vmz z zp 0
Rz zp zl 1k
Vz zl 0 {vcm}
Rxn xn xnl 10k
Vxnl xnl 0 {vcm}
Ixp 0 xp dc 0
.control
set num_threads=1
dc ixp -100u 100u 1u
let dv=(v(xp)-v(y))*1e3
meas dc dv_m80 find dv at=-80u
meas dc dv_m40 find dv at=-40u
meas dc dv_m20 find dv at=-20u
meas dc dv_p20 find dv at=20u
meas dc dv_p40 find dv at=40u
meas dc dv_p80 find dv at=80u
* Iz into the z pin is -i(vmz)
let izin=-i(vmz)*1e6
meas dc iz_m80 find izin at=-80u
meas dc iz_m40 find izin at=-40u
meas dc iz_m20 find izin at=-20u
meas dc iz_p20 find izin at=20u
meas dc iz_p40 find izin at=40u
meas dc iz_p80 find izin at=80u
.endc
.end
