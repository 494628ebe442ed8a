* dccii: class-AB translinear-loop DCCII with super-source-follower x ports, 1.8 V port.
* Rendered by tubas.netlist from design/dccii.toml; do not edit build/netlist/dccii.spice.
* Ports in the symbol's order. Currents into the terminals: Vxp = Vxn = Vy, Iz = Ixp - Ixn.
* Device names follow the DCCII paper's Fig. 2 (M1 to M24); M25 and up are what the 1.8 V port adds.
{#- mult repeats m: the kit's mismatch term divides by sqrt(l w mult) and never sees m, so without
    it a device of m fingers draws the mismatch of one finger. -#}
{%- macro fet(name, d, g, s, b, flavour) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ flavour }} w={{ dev[name].w }} l={{ dev[name].l }} m={{ dev[name].m }} mult={{ dev[name].m }}
{%- endmacro %}
{%- macro res(name, a, b, body, kind) -%}
X{{ name }} {{ a }} {{ b }} {{ body }} sky130_fd_pr__{{ kind }} w={{ dev[name].w }} l={{ dev[name].l }} m={{ dev[name].m }}
{%- endmacro %}
.subckt dccii y xp xn z vdd vss
* ---- bias: the reference's current enters an N diode at ibias; N sinks, P sources and the two
* cascode gates follow it
* Xbias: PTAT reference of pnp_05v5 and res_xhigh_po with its start-up (cell bias, design/bias.toml)
Xbias ibias vdd vss bias
* M5: N bias diode that receives ibias
{{ fet("M5", "ibias", "ibias", "vss", "vss", "nfet_01v8_lvt") }}
* M25: N copy of ibias that feeds the P bias diode M8
{{ fet("M25", "pb", "ibias", "vss", "vss", "nfet_01v8_lvt") }}
* M8: P bias diode, gate line pb of every P source
{{ fet("M8", "pb", "pb", "vdd", "vdd", "pfet_01v8_lvt") }}
* M35: P source that feeds the N cascode-bias diode M34
{{ fet("M35", "vcn", "pb", "vdd", "vdd", "pfet_01v8_lvt") }}
* M34: narrow N diode, gate line vcn of the N cascodes (one overdrive above their sources)
{{ fet("M34", "vcn", "vcn", "vss", "vss", "nfet_01v8_lvt") }}
* M37: N sink that feeds the P cascode-bias diode M36
{{ fet("M37", "vcp", "ibias", "vss", "vss", "nfet_01v8_lvt") }}
* M36: narrow P diode, gate line vcp of the P cascodes
{{ fet("M36", "vcp", "vcp", "vdd", "vdd", "pfet_01v8_lvt") }}
* ---- class-AB translinear input loop (Ry, equation (2)); y-referred devices sit in tubs tied to y
* M9: P source into the loop's top node a
{{ fet("M9", "a", "pb", "vdd", "vdd", "pfet_01v8_lvt") }}
* M1: N diode from a to y (deep n-well tub, p-well at y)
{{ fet("M1", "a", "a", "y", "y", "nfet_01v8_lvt") }}
* M3: P diode from y to b (n-well at y)
{{ fet("M3", "b", "b", "y", "y", "pfet_01v8_lvt") }}
* M6: N sink from the loop's bottom node b
{{ fet("M6", "b", "ibias", "vss", "vss", "nfet_01v8_lvt") }}
* ---- xn port: super source follower M4 with local feedback M12; M2 is its class-AB partner
* M10: P source into xn that sets the feedback device's quiescent current (I10 - I7)
{{ fet("M10", "xn", "pb", "vdd", "vdd", "pfet_01v8_lvt") }}
* (M2's body is at vss, outside the y tub, so that no junction joins y to vdd while the supply is down)
* M2: N follower from a, drain at vdd: the class-AB partner that sources large pull currents
{{ fet("M2", "vdd", "a", "xn", "vss", "nfet_01v8_lvt") }}
* M4: P follower from b, the SSF's follower; its drain dn drives the feedback gate
{{ fet("M4", "dn", "b", "xn", "y", "pfet_01v8_lvt") }}
* M7: N sink that fixes M4's current, so Vsg4 = Vsg3 and Vxn = Vy
{{ fet("M7", "dn", "ibias", "vss", "vss", "nfet_01v8_lvt") }}
* M12: N local-feedback device of the xn SSF; it carries the xn signal current
{{ fet("M12", "cn", "dn", "vss", "vss", "nfet_01v8_lvt") }}
* The xn SSF loop's lead compensation: R38's zero damps the loop without the follower current that
* a plain capacitor would need. A longer R38 lets the port ring, a shorter one leaves a slow pole at
* dn (docs/design.md, section 8).
* M38: P gate capacitor to vdd behind R38
{{ fet("M38", "vdd", "dnc", "vdd", "vdd", "pfet_01v8_lvt") }}
* R38: res_high_po lead resistor from dn to M38's gate
{{ res("R38", "dn", "dnc", "vss", "res_high_po") }}
* M31: N cascode on M12, so that M12 and its copy M24 see the same drain voltage
{{ fet("M31", "xn", "vcn", "cn", "vss", "nfet_01v8_lvt") }}
* ---- xp port: the same stage (paper's M13 to M17, M19)
* M13: P source into xp
{{ fet("M13", "xp", "pb", "vdd", "vdd", "pfet_01v8_lvt") }}
* M14: N follower from a, class-AB partner at xp (body at vss, as M2)
{{ fet("M14", "vdd", "a", "xp", "vss", "nfet_01v8_lvt") }}
* M15: P follower from b, the xp SSF's follower
{{ fet("M15", "dp", "b", "xp", "y", "pfet_01v8_lvt") }}
* M16: N sink that fixes M15's current
{{ fet("M16", "dp", "ibias", "vss", "vss", "nfet_01v8_lvt") }}
* M19: N local-feedback device of the xp SSF; it carries the xp signal current
{{ fet("M19", "cp", "dp", "vss", "vss", "nfet_01v8_lvt") }}
* M39: P gate capacitor to vdd behind R39, the xp SSF loop's lead compensation
{{ fet("M39", "vdd", "dpc", "vdd", "vdd", "pfet_01v8_lvt") }}
* R39: res_high_po lead resistor from dp to M39's gate
{{ res("R39", "dp", "dpc", "vss", "res_high_po") }}
* M32: N cascode on M19
{{ fet("M32", "xp", "vcn", "cp", "vss", "nfet_01v8_lvt") }}
* ---- z: Iz = Ixp - Ixn. xp: an N copy of M19 sinks from z. xn: an N copy of M12 through a P mirror sources into z
* M20: N copy of M19 at z
{{ fet("M20", "cz", "dp", "vss", "vss", "nfet_01v8_lvt") }}
* M33: N cascode on M20 (Rz, equation (5), with M27)
{{ fet("M33", "z", "vcn", "cz", "vss", "nfet_01v8_lvt") }}
* M24: N copy of M12, input of the P mirror
{{ fet("M24", "cm", "dn", "vss", "vss", "nfet_01v8_lvt") }}
* M26: N cascode on M24
{{ fet("M26", "m", "vcn", "cm", "vss", "nfet_01v8_lvt") }}
* M21: P mirror input device, gate at m (wide-swing cascode mirror)
{{ fet("M21", "p1", "m", "vdd", "vdd", "pfet_01v8") }}
* M28: P cascode on M21
{{ fet("M28", "m", "vcp", "p1", "vdd", "pfet_01v8_lvt") }}
* M18: P mirror output device at z
{{ fet("M18", "p2", "m", "vdd", "vdd", "pfet_01v8") }}
* M27: P cascode on M18 (Rz, equation (5), with M33)
{{ fet("M27", "z", "vcp", "p2", "vdd", "pfet_01v8_lvt") }}
.ends dccii
