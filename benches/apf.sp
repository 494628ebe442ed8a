apf: all-pass filter phase over 10 Hz to 1 GHz, and the parts of its fp prediction (rows apf_fp_error, apf_phase_error)
* The input drives y at {vcm} with 1 V ac; out is z with R3 as its only load. The sweep starts
* five decades under fp, where the phase has moved 0.001 deg from DC. A second conveyor in the
* xport bench's set-up gives its port figures at this point (Rx, alpha, beta and the z port's
* admittance), and one R1 unit and C1 on their own give R1 and C1, all at 1 MHz with their
* terminals at {vcm}. The post script (python -m tubas.apf post) reads the sweep that wrdata
* writes and the printed parts, and prints the figures.
.include $ROOT/build/netlist/apf_lone.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
* FILTER
Vin in 0 dc {vcm} ac 1
Xdut in out cm vdd vss apf
* CONVEYOR PORTS: the xport and itransfer set-up, each port driven in turn at 1 MHz
Vy y 0 dc {vcm} ac 0
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Ixp 0 xp dc 0 ac 0
Ixn 0 xn dc 0 ac 0
Iz 0 z dc 0 ac 0
* sense sources: i(vsxp), i(vsxn), i(vsz) are the currents into the terminals
Vsxp xp pxp 0
Vsxn xn pxn 0
Vsz z pz 0
Xport y pxp pxn pz vdd vss dccii
* LONE PARTS: 1 V ac across each, sensed by a 0 V source at {vcm}
Vr r0 0 dc {vcm} ac 0
Vsr r1 cm 0
Vc c0 0 dc {vcm} ac 0
Vsc c1 cm 0
Xlone r0 r1 c0 c1 vss apf_lone
* Skip gmin stepping at first: under KLU it landed the filter on false operating points at 2 of
* the 40 crossing points, with node c at -2.4e9 V, where res_xhigh_po's voltage coefficient has turned
* the body's resistance negative (past about 90 V across it). Plain Newton iterations and source
* stepping find the true point there and leave every other point's figures unchanged. Both
* conveyors' references start from e1 and n2 near their operating point, as the bias cell's own
* benches start it (docs/design.md, section 12.3).
.option gminsteps=0
.nodeset v(xdut.x1.xbias.e1)=0.6 v(xdut.x1.xbias.n2)=0.6 v(xport.xbias.e1)=0.6 v(xport.xbias.n2)=0.6
.option keepopinfo
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* OPERATING POINT
* Source stepping may also settle on res_xhigh_po's false point, in R2 at fs -40 C 1.62 V with the
* P mirror at four fingers (docs/design.md, section 13.5), where milliamperes leave the filter at
* vcm and y. Then find the point again with dynamic gmin stepping, which the sweeps keep; a false
* point that stays fails the filter's rows.
op
set dcplot = $curplot
let leak = abs(i(vcm)) + abs(i(vin))
if leak > 1e-4
  echo operating point: false point with $&leak A out of vcm and y, gmin stepping again
  option gminsteps=1
  op
  set dcplot = $curplot
end
* FILTER SWEEP
ac dec 50 10 1g
set sweepplot = $curplot
* REFERENCE: the lesser of the two conveyors' M5 gates at the operating point
setplot $dcplot
let vbias = min(v(xdut.x1.ibias), v(xport.ibias))
print vbias
* DC PORTS: each x port's offset from y on its 10 kohm, and the current into z on its 1 kohm
let vos_p_mv = (v(xp) - v(y))*1e3
let vos_n_mv = (v(xn) - v(y))*1e3
let vz_mv = (v(z) - v(cm))*1e3
let iz_dc_na = i(vsz)*1e9
print vos_p_mv vos_n_mv vz_mv iz_dc_na
setplot $sweepplot
let hre = real(v(out))
let him = imag(v(out))
wrdata apf_sweep.txt hre him
* R1, C1, and the xp drive
alter vin acmag=0
alter vr acmag=1
alter vc acmag=1
alter ixp acmag=1
ac lin 1 1meg 1meg
let r1_kohm = real(1/i(vsr))/1e3
let c1_pf = imag(i(vsc))/(2*pi*1e6)*1e12
let zxp = v(xp)/i(vsxp)
let zxp_re = real(zxp)
let zxp_im = imag(zxp)
let alpha_p = i(vsz)/i(vsxp)
let alpha_p_re = real(alpha_p)
let alpha_p_im = imag(alpha_p)
print r1_kohm c1_pf zxp_re zxp_im alpha_p_re alpha_p_im
* xn drive
alter ixp acmag=0
alter ixn acmag=1
ac lin 1 1meg 1meg
let zxn = v(xn)/i(vsxn)
let zxn_re = real(zxn)
let zxn_im = imag(zxn)
let alpha_n = -i(vsz)/i(vsxn)
let alpha_n_re = real(alpha_n)
let alpha_n_im = imag(alpha_n)
print zxn_re zxn_im alpha_n_re alpha_n_im
* y drive, each x port on its 10 kohm
alter ixn acmag=0
alter vy acmag=1
ac lin 1 1meg 1meg
let beta_p = v(xp)/v(y)
let beta_p_re = real(beta_p)
let beta_p_im = imag(beta_p)
let beta_n = v(xn)/v(y)
let beta_n_re = real(beta_n)
let beta_n_im = imag(beta_n)
print beta_p_re beta_p_im beta_n_re beta_n_im
* y's admittance in the same run: the current into y is the one out of Vy's positive end
let yy = -i(vy)/v(y)
let gy_us = real(yy)*1e6
let cy_ff = imag(yy)/(2*pi*1e6)*1e15
print gy_us cy_ff
* z drive: the terminal's admittance as conductance and capacitance
alter vy acmag=0
alter iz acmag=1
ac lin 1 1meg 1meg
let yz = i(vsz)/v(z)
let gz_us = real(yz)*1e6
let cz_ff = imag(yz)/(2*pi*1e6)*1e15
print gz_us cz_ff
.endc
.end
