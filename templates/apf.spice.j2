* apf: first-order voltage-mode all-pass filter of the DCCII paper around one dccii, 1.8 V port.
* Rendered by tubas.netlist from design/apf.toml; do not edit build/netlist/apf.spice.
* Vout/Vin = (R3/R2) (s C1 (R2 - R1) - 1) / (1 + s C1 R1) = -(1 - s C1 R1) / (1 + s C1 R1) with
* R2 = R3 = 2 R1 (docs/apf.md); currents into the terminals, Iz = Ixp - Ixn.
{%- macro unit(name, a, b) -%}
X{{ name }} {{ a }} {{ b }} vss sky130_fd_pr__res_xhigh_po w={{ dev.R1.w }} l={{ dev.R1.l }} m={{ dev.R1.m }}
{%- endmacro %}
.subckt apf in out vcm vdd vss
* X1: the conveyor; the input drives y, so the filter's input is the y port's high impedance
X1 in xp xn out vdd vss dccii
* R1: from xp to the capacitor node c
{{ unit("R1", "xp", "c") }}
* C1: grounded MiM capacitor, top plate at c, met3 plate at signal ground
XC1 c vcm sky130_fd_pr__cap_mim_m3_1 w={{ dev.C1.w }} l={{ dev.C1.l }} m={{ dev.C1.m }}
* R2A, R2B: R2 = 2 R1, from xn to signal ground
{{ unit("R2A", "xn", "r2") }}
{{ unit("R2B", "r2", "vcm") }}
* R3A, R3B: R3 = 2 R1, from z to signal ground; z is the output
{{ unit("R3A", "out", "r3") }}
{{ unit("R3B", "r3", "vcm") }}
.ends apf
