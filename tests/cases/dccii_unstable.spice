* Test case: the conveyor as first sized (design of commit dd7c41c, rendered from its template),
* before the followers were made smaller and the feedback nodes compensated, with the bias cell
* inside as the conveyor holds it now. Its x-port loops oscillate once a step disturbs them; the
* xstep bench must report it.
* dccii: class-AB translinear-loop DCCII with super-source-follower x ports, 1.8 V port.
* Rendered by tubas.netlist from design/dccii.toml; do not edit build/netlist/dccii.spice.
* Ports in the symbol's order. Currents into the terminals: Vxp = Vxn = Vy, Iz = Ixp - Ixn.
* Device names follow the DCCII paper's Fig. 2 (M1 to M24); M25 and up are what the 1.8 V port adds.
.subckt dccii y xp xn z vdd vss
* ---- bias: the reference's current enters an N diode at ibias; N sinks, P sources and the two
* cascode gates follow it
* Xbias: PTAT reference of pnp_05v5 and res_xhigh_po with its start-up (cell bias, design/bias.toml)
Xbias ibias vdd vss bias
* M5: N bias diode that receives ibias
XM5 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=2.0 m=1
* M25: N copy of ibias that feeds the P bias diode M8
XM25 pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=2.0 m=2
* M8: P bias diode, gate line pb of every P source
XM8 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2.0 m=2
* M35: P source that feeds the N cascode-bias diode M34
XM35 vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2.0 m=1
* M34: narrow N diode, gate line vcn of the N cascodes (one overdrive above their sources)
XM34 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=4.0 m=1
* M37: N sink that feeds the P cascode-bias diode M36
XM37 vcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=2.0 m=1
* M36: narrow P diode, gate line vcp of the P cascodes
XM36 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=2.0 m=1
* ---- class-AB translinear input loop (Ry, equation (2)); y-referred devices sit in tubs tied to y
* M9: P source into the loop's top node a
XM9 a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2.0 m=2
* M1: N diode from a to y (deep n-well tub, p-well at y)
XM1 a a y y sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=8
* M3: P diode from y to b (n-well at y)
XM3 b b y y sky130_fd_pr__pfet_01v8_lvt w=10.0 l=2.0 m=16
* M6: N sink from the loop's bottom node b
XM6 b ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=2.0 m=2
* ---- xn port: super source follower M4 with local feedback M12; M2 is its class-AB partner
* M10: P source into xn that sets the feedback device's quiescent current (I10 - I7)
XM10 xn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2.0 m=6
* M2: N follower from a, drain at vdd: the class-AB partner that sources large pull currents
XM2 vdd a xn y sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=1
* M4: P follower from b, the SSF's follower; its drain dn drives the feedback gate
XM4 dn b xn y sky130_fd_pr__pfet_01v8_lvt w=10.0 l=2.0 m=16
* M7: N sink that fixes M4's current, so Vsg4 = Vsg3 and Vxn = Vy
XM7 dn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=2.0 m=2
* M12: N local-feedback device of the xn SSF; it carries the xn signal current
XM12 cn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=2
* M31: N cascode on M12, so that M12 and its copy M24 see the same drain voltage
XM31 xn vcn cn vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=4
* ---- xp port: the same stage (paper's M13 to M17, M19)
* M13: P source into xp
XM13 xp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2.0 m=6
* M14: N follower from a, class-AB partner at xp
XM14 vdd a xp y sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=1
* M15: P follower from b, the xp SSF's follower
XM15 dp b xp y sky130_fd_pr__pfet_01v8_lvt w=10.0 l=2.0 m=16
* M16: N sink that fixes M15's current
XM16 dp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=2.0 m=2
* M19: N local-feedback device of the xp SSF; it carries the xp signal current
XM19 cp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=2
* M32: N cascode on M19
XM32 xp vcn cp vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=4
* ---- z: Iz = Ixp - Ixn. xp: an N copy of M19 sinks from z. xn: an N copy of M12 through a P mirror sources into z
* M20: N copy of M19 at z
XM20 cz dp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=2
* M33: N cascode on M20 (Rz, equation (5), with M27)
XM33 z vcn cz vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=4
* M24: N copy of M12, input of the P mirror
XM24 cm dn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=2
* M26: N cascode on M24
XM26 m vcn cm vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=4
* M21: P mirror input device, gate at m (wide-swing cascode mirror)
XM21 p1 m vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.5 m=4
* M28: P cascode on M21
XM28 m vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 m=4
* M18: P mirror output device at z
XM18 p2 m vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.5 m=4
* M27: P cascode on M18 (Rz, equation (5), with M33)
XM27 z vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 m=4
.ends dccii
