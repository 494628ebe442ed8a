* ideal_dccii_ring: behavioural DCCII whose x ports ring as a parallel RLC, the hand check of the damping figures
* Each x port is a parallel tank to y: the bench's 0.2 pF and 10 kohm, and the cell's own resistor
* and inductor branch (an SSF port looks like this: 1/gm4, and the loop's inductive part). The own
* resistor is chosen so that the tank has the damping ratio zeta_p or zeta_n, leaving out the 50 ohm
* in series with the inductor; tests/test_benches.py takes that into account.
.subckt dccii y xp xn z vdd vss zeta_p=0.3 zeta_n=1.5
.param cx=0.2p lx=3.167u rs=50 rload=10k
.param rtank_p={sqrt(lx/cx)/(2*zeta_p)} rtank_n={sqrt(lx/cx)/(2*zeta_n)}
* Vbias: M5's gate of the real conveyor at a running reference's voltage, printed as vbias
Vbias ibias vss 0.55
* Rp, Lp, Rsp: the xp tank's own resistor and its inductor branch to y
Rp xp y {1/(1/rtank_p - 1/rload)}
Lp xp lp {lx}
Rsp lp y {rs}
* Rn, Ln, Rsn: the same at xn
Rn xn y {1/(1/rtank_n - 1/rload)}
Ln xn ln {lx}
Rsn ln y {rs}
* Rzl: z to vss, so that z has a DC path
Rzl z vss 100k
.ends dccii
