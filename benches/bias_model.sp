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
XR1 n2 e2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.8
* MA: P source of the unit branch into Q1
XMA e1 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
* MB: P source of the 1:8 branch into R1 and Q2
XMB n2 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
* MO: P copy of MA and MB that sources the bias current into the conveyor's ibias pin
XMO iout g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
* Bamp, Rlp, Clp: ideal loop amplifier, gain 1e3 from n2 - e1, held within its rails vss..vdd as
* any real amplifier is, with one dominant pole at 1.6 kHz (Rlp, Clp). Clp returns to vdd, as the
* compensation of a P-gate driver does, so that above the pole g follows vdd and the mirror's
* current does not move with the supply. Unbounded, the 0 V supply ramp drove g to +124 V and then
* -328 V and the transient aborted; without the pole the loop rang at tens of MHz in transient runs
* (supply current spikes of +-130 mA in a 10 uA x-port step run), which no real reference does.
* DC and ac figures are those of a plain ideal amplifier: at the operating point n2 - e1 is under
* 1 mV of the 54 mV across R1.
Bamp gi vss v = min(max(1e3*v(n2,e1), 0), v(vdd,vss))
Rlp gi g 1meg
Clp g vdd 100p
.ends bias_model
