rampup: supply current 100 us after a 1 ms ramp of vdd from 0 V, over its DC value (row startup)
* The DC value is the operating point at {vdd}; the transient starts from the all-zero state at
* vdd = 0 (no uic), so a reference or loop that can rest at zero current shows here.
* y stays at {vcm} from an ideal source; each x port by 10 kohm, z by 1 kohm to {vcm}.
Vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Xdut y xp xn z vdd vss dccii
* Start the reference as the bias cell's own benches do (docs/design.md, section 12.3): no gmin
* stepping, and e1 and n2 near their operating point.
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
* The deep n-well tub of the y-referred NMOS: its p-well and its n-well ring are both tied to y
* (docs/design.md, section 5), so the kit's p-well to deep n-well diode is shorted; its deep n-well
* to substrate diode (about 22 um x 14 um of tub) is not in the MOS models, so it is added here.
Xdnw vss y sky130_fd_pr__model__parasitic__diode_ps2dn area=310 perim=72
.control
set num_threads=1
op
let vbias = v(xdut.ibias)
print vbias
let idd_dc = -i(vdd)
set idd_dc = $&idd_dc
* Hold the step to 1 us. At 2 us the real reference's R1 node n2 jumped to -225 V while the supply
* passed 1.30 V at ss -40 C 1.8 V, a false state of res_xhigh_po's voltage coefficient that then
* drew 9.2 mA; at 1 us and at 0.5 us the same point starts cleanly.
tran 1u 1.1m
* current into the y pin during the ramp, while y is driven before the supply is up (uA)
let iy = -i(vy)*1e6
meas tran iy_ramp max iy from=0 to=1.1m
* the transient's last point is its stop time, 100 us after the ramp's end
let idd_end = -i(vdd)[length(time) - 1]
let idd_ratio = idd_end/$idd_dc
print idd_ratio
.endc
.end
