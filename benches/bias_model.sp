* bench-side PTAT bias: pnp_05v5 1:8, res_xhigh_po, ideal loop amplifier
* Sized in the topology study (design review DR1): I = Vt ln(8) / R1, sourced from MO into iout.
* The pnp subckt's mult does not scale the emitter area, so Q2 is eight single instances.
* Start-up: at zero current n2 = e1 = vss, so the amplifier's output rests at vss and turns MA, MB
* and MO fully on; the zero-current state cannot hold, and benches/rampup.sp shows the start from a
* 0 V supply ramp at every corner point. So the model needs no start-up path (the real bias cell,
* whose amplifier is biased from the reference itself, does).
.subckt bias_model iout vdd vss
* Q1: unit pnp_05v5 diode (collector and base at vss), Vbe1 at e1
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q20 to Q27: the eight-unit pnp_05v5 diode of the 1:8 pair, Vbe2 at e2
XQ20 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ21 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ22 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ23 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ24 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ25 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ26 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ27 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1: res_xhigh_po that carries Vbe1 - Vbe2 = Vt ln(8), so it sets the PTAT current
XR1 n2 e2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.6
* MA: P source of the unit branch into Q1
XMA e1 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
* MB: P source of the 1:8 branch into R1 and Q2
XMB n2 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
* MO: P copy of MA and MB that sources the bias current into the conveyor's ibias pin
XMO iout g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
* Bamp: ideal loop amplifier, gain 1e4 from n2 - e1 to g (the study's Eamp g vss n2 e1 1e4), held
* within its rails vss..vdd as any real amplifier is. Unbounded, the 0 V supply ramp drove g to
* +124 V and then -328 V, the PMOS gate tunnelling took over and the transient aborted. At every
* operating point g lies inside the rails, so DC and ac figures are the unbounded amplifier's.
Bamp g vss v = min(max(1e4*v(n2,e1), 0), v(vdd,vss))
.ends bias_model
