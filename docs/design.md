# TUBAS conveyor at 1.8 V: topology study and design

This page is the design record of the DCCII conveyor (cell `dccii`). It keeps what the DCCII paper
is about (Section II.A, Fig. 2): the class-AB translinear loop at the input (Ry, equation (2)), a
super source follower (SSF) with local feedback at each x port, the current subtractor and the z-port
mirrors (Rz, equation (5)); and it moves the stage to one 1.8 V supply (1.62 to 1.98 V) with the
signal ground at 0.9 V.

Figures in sections 1 to 6 come from `make topology` (tubas/topology.py: one ngspice run per
candidate and corner point with the bench-side bias model of section 4, y at 0.9 V, z loaded by
1 kohm, the x port not driven loaded by 10 kohm, currents into the terminals) unless a line names
another run. The rows of the specification on the schematic and after extraction are in
docs/rows.md (`make rows`, generated from signoff's own runs); the equation-level port model and its
comparison with ngspice (`make check-model`) are in docs/equations.md.

## 1. Why the paper's stage does not work at 1.8 V

The architecture's SSF headroom study found both feedback devices of the paper's xn stage off at
ss -40 C 1.62 V. Two causes, both structural: two local loops on one x node leave the feedback
devices' quiescent current unset (KCL at x fixes only their difference), and the N follower whose
drain drives a P feedback device from vdd needs vdd above x + Vdsat + |Vth,p|. Candidate A below
confirms it at the nine points with the project's bias model.

## 2. Candidates

| cand | x port | feedback device's quiescent current | paths to z |
|---|---|---|---|
| A | the paper as drawn: N follower M2 with P feedback M11, and P follower M4 with N feedback M12, on one node | unset | not built (the stage fails first) |
| B | one SSF per port: P follower M4 with N feedback M12; N follower M2 (drain at vdd) as the plain class-AB partner | I2 - I7, with I2 mirrored from M1 through the loop | xp: N copy of M19 at z; xn: N copy of M12 into a P mirror into z; no cascodes |
| C | as B | set by construction: a P source M10 into x gives I12 = I10 + I2 - I7, with M2 narrow | as B, with one N cascode M26 gated from node a |
| E (chosen) | as C, with smaller followers and a gate capacitor on each feedback gate (section 8) | as C | as C, with every sense device cascoded: N cascodes M31, M32, M33, M26 at vcn; a wide-swing P mirror M21/M28, M18/M27 at vcp |

Every candidate's table (nine points, `make topology`; E is design/dccii.toml at commit 927acb4,
before the crossing and damping changes of sections 8 and 10;
"least sat. margin" names the device with the least |Vds| - Vdsat at that point, diode-connected
devices and gate capacitors left out; Rz of candidate A is its 1 Gohm test resistor, since A has no
z stage):

| cand | corner | vdd | Ibias uA | idd uA | Vx-Vy mV | Rxn ohm | Rxn at M12 W/10 | Rxp ohm | alpha_p | alpha_n | bw_p MHz | bw_n MHz | Rz kohm | copy_p % | copy_n % | least sat. margin mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 1.62 | 4.75 | 52 | -2.5 | 1904 | 2073 | 1904 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 -63 |
| A | tt | 1.8 | 4.76 | 59 | 0.9 | 215 | 643 | 215 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M10 71 |
| A | tt | 1.98 | 4.78 | 75 | 2.2 | 60 | 258 | 60 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M10 152 |
| A | ss_cold | 1.62 | 3.21 | 36 | -2.2 | 2744 | 2744 | 2744 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 -29 |
| A | ss_cold | 1.8 | 3.22 | 38 | 0.9 | 3872 | 3883 | 3872 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M10 99 |
| A | ss_cold | 1.98 | 3.24 | 39 | 2.4 | 4134 | 4263 | 4134 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M6 113 |
| A | ff_hot | 1.62 | 7.44 | 144 | -2.9 | 44 | 299 | 44 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 -134 |
| A | ff_hot | 1.8 | 7.46 | 268 | -0.3 | 23 | 300 | 23 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 35 |
| A | ff_hot | 1.98 | 7.48 | 367 | 1.7 | 19 | 294 | 19 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M4 95 |
| B | tt | 1.62 | 4.75 | 117 | 2.7 | 69 | 368 | 69 | 0.944 | 0.925 | 238 | 163 | 172 | -0.06 | 0.70 | M9 -63 |
| B | tt | 1.8 | 4.76 | 140 | 3.1 | 57 | 430 | 57 | 0.945 | 0.938 | 264 | 198 | 144 | -0.05 | 2.50 | M9 109 |
| B | tt | 1.98 | 4.78 | 151 | 3.2 | 53 | 463 | 53 | 0.945 | 0.949 | 270 | 210 | 135 | -0.04 | 4.38 | M4 243 |
| B | ss_cold | 1.62 | 3.21 | 69 | 7.3 | 111 | 357 | 111 | 0.935 | 0.890 | 127 | 94 | 254 | -0.22 | -2.44 | M26 -45 |
| B | ss_cold | 1.8 | 3.22 | 85 | 7.6 | 83 | 357 | 83 | 0.940 | 0.928 | 152 | 136 | 195 | -0.20 | 1.44 | M26 91 |
| B | ss_cold | 1.98 | 3.24 | 93 | 7.8 | 75 | 370 | 75 | 0.942 | 0.947 | 162 | 149 | 176 | -0.19 | 4.29 | M6 114 |
| B | ff_hot | 1.62 | 7.44 | 197 | -3.0 | 54 | 550 | 54 | 0.942 | 0.933 | 571 | 377 | 121 | 0.06 | 2.62 | M9 -134 |
| B | ff_hot | 1.8 | 7.46 | 235 | -2.6 | 46 | 631 | 46 | 0.941 | 0.939 | 659 | 465 | 107 | 0.06 | 3.60 | M9 35 |
| B | ff_hot | 1.98 | 7.49 | 252 | -2.4 | 44 | 653 | 44 | 0.941 | 0.946 | 691 | 494 | 104 | 0.07 | 4.83 | M9 211 |
| C | tt | 1.62 | 4.75 | 142 | 3.1 | 57 | 961 | 57 | 0.987 | 0.961 | 859 | 622 | 136 | -0.06 | -0.17 | M9 -63 |
| C | tt | 1.8 | 4.76 | 149 | 3.2 | 56 | 1033 | 56 | 0.987 | 0.977 | 878 | 650 | 134 | -0.05 | 2.18 | M9 109 |
| C | tt | 1.98 | 4.78 | 154 | 3.2 | 54 | 1095 | 54 | 0.986 | 0.990 | 891 | 666 | 133 | -0.04 | 4.29 | M4 242 |
| C | ss_cold | 1.62 | 3.21 | 98 | 7.9 | 71 | 641 | 71 | 0.987 | 0.929 | 783 | 175 | 157 | -0.22 | -3.97 | M26 -73 |
| C | ss_cold | 1.8 | 3.22 | 103 | 8.0 | 68 | 686 | 68 | 0.987 | 0.968 | 808 | 569 | 152 | -0.20 | 0.50 | M26 72 |
| C | ss_cold | 1.98 | 3.24 | 107 | 8.1 | 66 | 731 | 66 | 0.987 | 0.986 | 832 | 596 | 148 | -0.18 | 3.38 | M6 114 |
| C | ff_hot | 1.62 | 7.44 | 218 | -2.8 | 51 | 1874 | 51 | 0.985 | 0.971 | 887 | 633 | 107 | 0.05 | 2.03 | M9 -134 |
| C | ff_hot | 1.8 | 7.46 | 227 | -2.7 | 50 | 1939 | 50 | 0.985 | 0.984 | 910 | 655 | 111 | 0.06 | 3.80 | M9 35 |
| C | ff_hot | 1.98 | 7.49 | 233 | -2.6 | 49 | 1990 | 49 | 0.985 | 0.994 | 925 | 666 | 113 | 0.07 | 5.35 | M9 211 |
| dccii | tt | 1.62 | 4.75 | 201 | 5.1 | 55 | 785 | 55 | 0.997 | 0.989 | 414 | 393 | 2424 | -0.00 | -0.50 | M9 102 |
| dccii | tt | 1.8 | 4.77 | 207 | 5.2 | 54 | 825 | 54 | 0.997 | 0.993 | 425 | 405 | 2667 | -0.00 | -0.25 | M18 125 |
| dccii | tt | 1.98 | 4.78 | 213 | 5.3 | 52 | 865 | 52 | 0.997 | 0.996 | 435 | 417 | 2681 | -0.00 | -0.04 | M18 128 |
| dccii | ss_cold | 1.62 | 3.21 | 132 | 9.2 | 65 | 606 | 65 | 0.997 | 0.982 | 357 | 327 | 2880 | -0.01 | -0.84 | M6 80 |
| dccii | ss_cold | 1.8 | 3.23 | 137 | 9.3 | 62 | 642 | 62 | 0.997 | 0.988 | 366 | 337 | 3033 | -0.01 | -0.50 | M6 80 |
| dccii | ss_cold | 1.98 | 3.24 | 142 | 9.4 | 60 | 682 | 60 | 0.997 | 0.993 | 380 | 349 | 2974 | -0.00 | -0.20 | M6 80 |
| dccii | ff_hot | 1.62 | 7.46 | 323 | -0.0 | 57 | 1285 | 57 | 0.996 | 0.989 | 463 | 457 | 1484 | -0.00 | -0.38 | M27 69 |
| dccii | ff_hot | 1.8 | 7.48 | 329 | 0.1 | 57 | 1321 | 57 | 0.997 | 0.994 | 475 | 470 | 1827 | -0.00 | -0.09 | M4 164 |
| dccii | ff_hot | 1.98 | 7.50 | 336 | 0.2 | 56 | 1354 | 56 | 0.997 | 0.997 | 483 | 479 | 1879 | -0.00 | 0.10 | M4 162 |

Saturation margin |Vds| - Vdsat of every device, least over the nine points (the node-window check:
a negative margin is a device that has left saturation, and where):

- A: M9 -134 (ff_hot 1.62), M10 -101 (ff_hot 1.62), M13 -101 (ff_hot 1.62), M7 44 (ss_cold 1.62), M16 44 (ss_cold 1.62), M4 95 (ff_hot 1.98), M15 95 (ff_hot 1.98), M6 113 (ss_cold 1.98), M2 315 (ff_hot 1.62), M14 315 (ff_hot 1.62), M11 502 (ff_hot 1.62), M17 502 (ff_hot 1.62), M25 598 (ss_cold 1.62), M12 660 (ff_hot 1.98), M19 660 (ff_hot 1.98)
- B: M9 -134 (ff_hot 1.62), M26 -45 (ss_cold 1.62), M6 114 (ss_cold 1.98), M4 224 (ff_hot 1.98), M15 224 (ff_hot 1.98), M7 271 (ff_hot 1.62), M16 271 (ff_hot 1.62), M18 445 (ff_hot 1.62), M25 598 (ss_cold 1.62), M2 638 (ff_hot 1.62), M14 638 (ff_hot 1.62), M24 700 (ff_hot 1.98), M12 749 (ff_hot 1.98), M19 749 (ff_hot 1.98), M20 753 (ff_hot 1.98)
- C: M9 -134 (ff_hot 1.62), M26 -73 (ss_cold 1.62), M6 114 (ss_cold 1.98), M4 230 (ss_cold 1.98), M15 230 (ss_cold 1.98), M7 284 (ff_hot 1.62), M16 284 (ff_hot 1.62), M10 298 (ff_hot 1.62), M13 298 (ff_hot 1.62), M18 425 (ff_hot 1.62), M25 598 (ss_cold 1.62), M2 638 (ff_hot 1.62), M14 638 (ff_hot 1.62), M24 706 (ff_hot 1.62), M12 755 (ff_hot 1.98), M19 755 (ff_hot 1.98), M20 760 (ff_hot 1.98)
- dccii: M27 69 (ff_hot 1.62), M6 80 (ss_cold 1.98), M18 83 (ss_cold 1.62), M21 90 (ss_cold 1.98), M9 91 (ss_cold 1.62), M26 98 (ff_hot 1.62), M24 120 (ss_cold 1.62), M20 125 (ss_cold 1.62), M12 125 (ss_cold 1.62), M19 125 (ss_cold 1.62), M4 162 (ff_hot 1.98), M15 162 (ff_hot 1.98), M28 325 (ff_hot 1.62), M7 328 (ff_hot 1.62), M16 328 (ff_hot 1.62), M33 343 (ff_hot 1.98), M31 343 (ff_hot 1.98), M32 343 (ff_hot 1.98), M35 396 (ff_hot 1.62), M10 499 (ff_hot 1.62), M13 499 (ff_hot 1.62), M37 573 (ss_cold 1.62), M2 659 (ff_hot 1.62), M14 659 (ff_hot 1.62), M25 770 (ss_cold 1.62)

What the table shows:
- A: Rx is 1.9 to 4.2 kohm at ss -40 C and at tt 1.62 V, the plain-follower value; it meets 100 ohm
  only at ff 125 C, where the lvt P feedback device's threshold falls to about 0.14 V. The P sources
  M9, M10 and M13 leave saturation at 1.62 V. A is ruled out.
- B: the feedback current is a difference of two large currents, and I2 moves exponentially with the
  few mV of offset that the loop's Vds mismatch leaves; alpha is 0.89 to 0.95 because the wide M2
  takes a share gm2/G of the x current, and Rx is 112 ohm at ss -40 C 1.62 V.
- C: setting the feedback current by construction brings Rx to 49 to 71 ohm and alpha_p to 0.985;
  alpha_n still misses (0.929 at ss -40 C 1.62 V, copy error -4 % to +5.4 %): the xn path's N copy
  and P mirror see other drain voltages than M12, and a single N cascode gated from a is in triode
  at 1.62 V.
- E: every sense device and its copy see the same drain voltage by construction, so the copy error
  is within 0.9 % at all nine points; Rx is 52 to 65 ohm, alpha_p 0.996 to 0.997, alpha_n 0.982 to
  0.997, bandwidth 327 MHz or more, Rz 1.5 to 3.0 Mohm, idd at most 336 uA with the bias model, and
  every device keeps at least 69 mV of saturation margin.

E is chosen: it is the only candidate that meets every row the study measures at all nine points,
and its margins are set by construction (KCL and matched drain voltages), not by a balance of
thresholds across corners.

## 3. The chosen stage (E)

Input loop: M9 sources I0 into node a; M1 (N diode, a to y) and M3 (P diode, y to b) carry it through
y; M6 sinks it from b. The followers of each x port take their gates from a and b, so by the loop
Vsg4 = Vsg3 when M4 carries the same current density as M3, and x follows y.

x port (xn; xp is the same with M13 to M16, M19, M32, M39): M4 is the SSF's follower; M7 fixes its
current, so its drain dn moves only with the x current; M12, gate on dn, is the local feedback
device that sinks the x current; M31 cascodes it; M38, a P gate capacitor to vdd behind the lead
resistor R38 from dn, is the loop's compensation (section 8). M10 sources a fixed current into x, so that I12 = I10 + I2 - I7 at rest (six
times the bias current): the "defined current difference at the x node" of the plan. M2, a narrow N
follower from a with its drain at vdd, is the class-AB partner (section 8).

Small-signal, with Zd the impedance at dn (M4's and M7's output resistances and R38 with M38 in
parallel):

    1/Rx = gm2 + gm4 (1 + gm12 Zd)          alpha = gm4 gm12 Zd / (gm2 + gm4 (1 + gm12 Zd))

so Rx falls with the loop gain gm12 Zd, and the current that M2 and M4 take (their share of 1/Rx)
is what keeps alpha below 1. M4's current does not help Rx much: gm4 Zd is about M4's intrinsic gain
whatever its current (tubas/topology.py on a trial netlist with M7, M16 at 8 fingers, M4, M15 at 16 and M10, M13 at 24
moved Rx from 94 to 89 ohm at ss -40 C 1.62 V), so
Rx is set by gm12, i.e. by I10 - I7.

z: Iz = Ixp - Ixn. M20, a copy of M19 with its cascode M33, sinks the xp current from z. M24, a
copy of M12 with its cascode M26, pulls the xn current from the wide-swing P mirror M21/M28, whose
output M18/M27 sources it into z. Rz is the cascoded output resistance of M33 and M27 (equation (5)
with cascodes).

Bias: the ibias pin feeds the N diode M5; M25 and the P diode M8 make the P gate line pb; M34
(narrow N diode fed by M35) and M36 (narrow P diode fed by M37) set the cascode gates one overdrive
from their rails.

### 3.1 Device map to the DCCII paper's Fig. 2

| paper | here | role here |
|---|---|---|
| M1, M3 | M1, M3 | translinear loop diodes (N, P) |
| M6, M9 | M6, M9 | loop current sink and source |
| M5, M8 | M5, M8 | bias diodes (N at ibias, P at pb) |
| M2, M4 (xn followers) | M2, M4 | M4 is the SSF follower; M2 the plain class-AB partner, drain at vdd |
| M7, M10 | M7, M10 | M7 fixes M4's current; M10 is now the P source into xn that sets M12's current |
| M11 (P feedback at xn) | - | dropped: its headroom needs vdd > x + Vdsat + abs(Vth,p) (section 1) |
| M12 (N feedback at xn) | M12 | the xn SSF's feedback device |
| M13 to M16, M19 | M13 to M16, M19 | the xp port, as M10, M2, M4, M7, M12 |
| M17 (P feedback at xp) | - | dropped, as M11 |
| M18, M21 | M18, M21 | P mirror of the xn path: M21 input, M18 output at z |
| M20, M24 | M20, M24 | N copies: M20 of M19 at z, M24 of M12 into the P mirror |
| M22, M23 | - | not used |
| - | M25 | N copy of ibias that feeds the P bias diode M8 (1.8 V port) |
| - | M26, M31, M32, M33 | N cascodes of M24, M12, M19, M20 (1.8 V port) |
| - | M27, M28 | P cascodes of M18, M21 (1.8 V port) |
| - | M34, M35, M36, M37 | cascode gate bias: N diode and its source, P diode and its sink (1.8 V port) |
| - | M38, M39 | P gate capacitors behind R38 and R39, the SSF loops' compensation (1.8 V port) |
| - | R38, R39 | res_high_po lead resistors from dn and dp to the gate capacitors (1.8 V port) |

### 3.2 The xn feedback device and its named fault

M12 runs in moderate inversion; its gm sets the loop gain. The design review (DR3) asked for a gm/ID
bound on it so that the named fault, M12 at a tenth of its width, is caught. The second review of
the plan pointed out that such a bound would make the design weaker so that a fault gets caught,
which the project's rules forbid; the bound is therefore not written and M12 is sized on
performance. The fault is caught anyway, because M12's quiescent current is fixed by KCL, so a
tenth of the width raises its gate by the extra Vgs it needs and cuts the loop gain: Rxn at W/10 is
606 to 1354 ohm in `make topology` (commit 927acb4), and 188 to 2853 ohm after extraction at the 30
corner points in the fault run of `make rows` at commit 9907af6 (fault xn_feedback_tenth). In the
same run the opened feedback wire (faults feedback_wire_open_lvs and _rx) fails LVS (24 nets against
23) and gives Rxn of 18.6 to 75 kohm.

## 4. Bias law (design review DR1)

benches/bias_model.sp is a PTAT reference built of the real pnp_05v5 (1:8, eight separate
instances, since the kit's subcircuit does not scale its area with `mult`) and res_xhigh_po
(w = 0.35 um, l = 1.6 um when the table below was run; w = 1.41 um, l = 7.8 um since section
13.1, the same current within 0.2 %), with only its loop amplifier ideal (bounded to the rails, one dominant
pole returned to vdd). Its output current into ibias (column "Ibias" of the table above):

| corner | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tt 27 C | 4.75 uA | 4.77 uA | 4.78 uA |
| ss -40 C, res high | 3.21 uA | 3.23 uA | 3.24 uA |
| ff 125 C, res low | 7.46 uA | 7.47 uA | 7.49 uA |

That is 0.67x to 1.57x of tt. The conveyor's branch currents scale with it, so the supply current
peaks at ff 125 C 1.98 V: 336 uA with the model's own three branches, against the 400 uA row. A PTAT
current keeps the weak-inversion gm of the followers nearly constant over temperature, which is why
Rx moves only from 52 to 65 ohm.

## 5. Tubs (design review DR13)

Every NMOS sits in a deep n-well tub, and each tub sits inside its own p+ guard ring tied to vss,
which rings it against the digital substrate. There are two tubs, two n-wells and two guard rings.

| well | devices | p-well or n-well tied to | n-well ring tied to |
|---|---|---|---|
| deep n-well tub 1, isolated p-well | M1, the loop's N diode (source at y) | y | y |
| deep n-well tub 2, isolated p-well | every other NMOS, M2 and M14 among them, with their dummies | vss | vdd |
| n-well | the y-referred PMOS: M3, M4, M15, with the M4/M15 dummies | y | |
| n-well | every other PMOS | vdd | |

The deep n-well's ring is tied to y, not to vdd: the p-well and the deep n-well then sit at the same
potential, so no junction of the tub is forward-biased when y is driven before the supply comes up,
and the p-well / deep n-well / substrate PNP has its emitter and base shorted. The plan put M2 and
M14 in the y tub too (their sources sit at the x ports); but their drains are at vdd, and an n+ drain
at vdd in a p-well at y is a diode from y into the supply while the supply is down: with it the
rampup bench measured 2.2 mA into y at tt and 9.2 mA at ss -40 C at the start of the ramp
(`signoff sim signoff/dccii.toml rampup --schematic`, before the change). M2 and M14 therefore sit in
tub 2 with the other NMOS at vss; their threshold rises with Vsb = 0.9 V, which only makes the
class-AB partner quieter at rest. Tub 2's n-well ring is at vdd, so its p-well and its deep n-well
are reverse-biased; nothing in tub 2 connects to y. The own row iy_ramp read 1.1 to 23 uA after
extraction with M2 and M14 in the substrate (docs/rows.md), and 0.34 to 29.1 uA with the two tubs
(`signoff run` on the layout of commit 9617d58); why it rose is not found yet.

## 6. Derived targets (design review DR12)

| target | why | E |
|---|---|---|
| Rz at least 50 kohm | alpha >= 0.97 into 1 kohm needs 32 kohm with a perfect mirror | 0.81 to 2.2 Mohm after extraction at the 30 corner points (`make rows` at commit 9907af6, stretch row rz) |
| Rz for the all-pass filter's gain | R3 = 40 kohm stands in parallel with Rz: gain Rz / (Rz + R3); 0.95 needs about 760 kohm | gain 0.953 or more at 0.81 Mohm |
| copy-gain error within 1 % | alpha's window is -3 % / +2 % | -0.84 % to +0.10 % (columns copy_p, copy_n) |
| each copy's reference drain near the copy's drain | copy error from Vds | all sense devices at their cascodes' source voltage |

## 7. Rows

docs/rows.md holds every binding row, the locked ones and the project's own, at the 30 corner points
of the sign-off configuration (the nine of the specification and the crossing corners of section 10)
on the schematic and after extraction (`make rows` at commit 9907af6). Every row is met at every
point. After extraction the thinnest margins are:

| row | value | at | margin |
|---|---|---|---|
| alpha_n | 0.9797 | sf -40 C high passives 1.62 V | 1.0 % |
| beta_p, beta_n | 0.9644 | sf -40 C low passives 1.62 V | 1.5 % |
| alpha_p | 0.9973 | fs 125 C high passives 1.98 V | 2.2 % |
| idd | 340.2 uA | fs 125 C low passives 1.98 V | 14.9 % |
| Rx | 70.7 ohm | ss -40 C 1.62 V | 29.3 % |
| bw_n | 144.4 MHz | sf -40 C high passives 1.62 V | 44.4 % |

damp_p and damp_n read at most 0.026, psrr 58.7 dB or more, iy_ramp at most 29 uA. Extraction halves
the bandwidth (bw_n 291 MHz on the schematic at the same point): the wiring on dn and dp and at the
x nodes. alpha_n's 2 % loss at the cold corners is the share of the xn current that M2 and M4 take
(section 3), and beta's loss is Rx against the 10 kohm load and the followers' own output
conductance (section 10); both are for the sizing step.

Stretch rows (same run): Rz 0.81 Mohm or more, vos_p and vos_n met (sigma 0.89 and 1.06 mV), area
7,963 um2; alpha_p_mc and alpha_n_mc missed (mean -/+ 3 sigma 0.895 to 1.102 and 0.874 to 1.096).
docs/sizing.md shows why: the window needs about 20 times the z-path mirrors' gate area, and that
area loads dn and dp so much that the bandwidth row fails (design review DR6, DR16). The class-AB
rows of section 8 as before.

## 8. Stability, class AB and power-up (the second review of the plan)

Stability. AC rows say nothing about a loop that oscillates. benches/xstep.sp steps 10 uA into each
x port carrying the rated 0.2 pF of user wiring. The first sizing of E (long, wide followers M4, M15:
about 1.9 pF of gate at each x node) oscillated at every corner, 302 and 284 mV peak-to-peak
(tests/cases/dccii_unstable.spice, test_benches.py::test_xstep_reports_an_oscillating_port); short,
small followers and a plain 0.2 pF gate capacitor on dn and dp stopped the oscillation (own rows
ring_p, ring_n: peak-to-peak of Vx 60 to 100 ns after the step, at most 1 mV).

The bench steps xp at 10 ns and xn at 110 ns and runs 210 ns at a largest step of 0.1 ns. Each
port's settled value comes from an operating point with the steps' currents applied, since Vx is
still a few uV off 100 ns after its step. Against the earlier deck (steps 200 ns apart, 0.02 ns,
ring window 120 to 200 ns), damp_p moved by -0.09 to +0.57 % and damp_n rose by 0.09 to 1.64 % over
the 30 schematic points (`signoff sim signoff/dccii.toml xstep --schematic`, both decks on the
design of 12fe810). One schematic run went from about 11 s to 2.5 s.

Damping (design review DR14). A loop that settles can still ring hard. The own rows damp_p and damp_n
take the second extreme of Vx over the first, both about the settled value, within 40 ns of the
step; 0.2 is a damping ratio of 0.46. test_benches.py::test_xstep_damping_of_an_ideal_tank holds the
figure to exp(-pi zeta / sqrt(1 - zeta^2)) of an ideal parallel tank at zeta = 0.3, 0.44, 0.48 and
1.5 (0.44 reads above 0.2, 0.48 below). With the plain capacitor the screening run of section 10
read 0.36 to 0.59 on the sizes of commit 927acb4, worst at ff 125 C low passives 1.98 V (0.594).

In the two-pole model of the port (Cx at x, Cd at dn, the follower gm4, the feedback device gm12)

    1/Zx = s Cx + gm4 + gm4 gm12 / (s Cd),   2 zeta wn = gm4 / Cx,   zeta^2 = gm4 Cd / (4 gm12 Cx)

so with a plain capacitor zeta times wn is fixed by gm4/Cx: more Cd damps the port only by slowing it,
and at 1 MHz a large Cd also lowers |Zd| and raises Rx (DR15). The plan's mend is more follower
current, 13 to 21 uA a branch at ff 125 C. We use a lead zero instead: M38 sits behind the
res_high_po resistor R38. With Zd = (1 + s R38 C38) / (s C38) the port admittance becomes

    1/Zx = s Cx + gm4 (1 + gm12 R38) + gm4 gm12 / (s C38)

so the damping term grows by 1 + gm12 R38 (about 2.7 at tt: gm12 near 0.57 mS, R38 2.95 kohm) at
no current and with wn unchanged. The drain and gate capacitance Cp that sits on dn directly adds a
pole near 1/(R38 Cp), which bounds R38 from above; too small an R38 leaves C38's slow pole in the
current path, which bounds it from below. Trial netlists with M3, M4, M15 four times wider (section
10) and M38 at three 5 um x 5 um fingers, run by `python -m tubas.loop NETLIST --crossings` (the 40
crossing points and tt 27 C 1.8 V) and `python -m tubas.screen NETLIST OUT` (the 40 points):

| R38 body length | R38 at tt | least phase margin | greatest damp_p, damp_n | least bw_n | greatest Rx |
|---|---|---|---|---|---|
| 2 um (chosen) | 2.95 kohm | 61.5 deg | 0.022 | 291 MHz | 66.9 ohm |
| 3 um | 3.95 kohm | 55.2 deg | 0.013 | 393 MHz | 67.0 ohm |
| 4 um | 4.94 kohm | 45.9 deg | 0.051 | 421 MHz | 67.0 ohm |
| 6 um | 6.93 kohm | 32.8 deg | not run | not run | not run |

Without R38 (and M38 at one finger) the least margin is 20.3 deg with the wider loop devices and
27.0 deg on the sizes of commit 927acb4 (`python -m tubas.loop NETLIST --crossings`). With R38 at
3 um, four and six fingers of M38 raised the margin from 55.2 to 58.6 and 61.3 deg but Rx to 71.3
and 81.8 ohm. We chose 2 um for the margin of the second method below; its least bw_n, 291 MHz on
the schematic, is 144 MHz after extraction (section 7).

The second method (DR14) is the phase margin of the loop broken at the follower's drain, on the
schematic: `make check-loop` (tubas/loop.py) moves M4's and M15's drains to probe nodes and takes
Middlebrook's double injection there, with the xstep bench's loads, at every corner of the sign-off
configuration and each supply; it fails under 48 deg and runs in `make test`.
test_loop.py::test_margins_of_an_ideal_loop_match_the_hand_calculation holds it to an ideal
two-pole loop (79.5 and 37.2 deg from its loop-gain formula, within 0.1 deg). The two methods do
not read the same damping ratio: the lead zero shapes Zx so that the step at x settles with almost
no second extreme while the loop's margin is 61.5 deg; each is held to its own limit.

The fault xp_compensation_removed (tests/faults/xp_compensation_removed.patch) leaves M39 and R39
out. On the schematic the xp port then rings at 29 of the 30 corner points, damp_p up to 1.41 at
fs 125 C high passives 1.98 V (`signoff sim signoff/dccii.toml xstep --schematic` on the patched
copy). After extraction the fault fails damp_p at all 30 points, 0.53 to 1.00 (`bash .ci/run` on
a fresh clone at commit 691ca6a), so the damping row guards the compensation.

Class AB. benches/classab.sp forces 40 uA DC (about twice the feedback device's quiescent current
at ss -40 C) into and out of each x port in turn, from an ideal source with nothing else on that
port, while the other port keeps its 10 kohm load. Each figure is the error of the change in Iz
against the change in the driven pin's current, both from that port's rest, in percent of 40 uA
(stretch rows classab_*). The deck sweeps each drive from rest in two steps of 20 uA, so that
each point starts from the one before and the reference stays on its running branch, and it
solves to a reltol of 1e-5, since a figure is a difference of currents some fifty times larger. test_benches.py::test_classab_subtracts_the_pins_current_at_rest holds
the deck to the ideal conveyor's hand figures with a standing 1.3 uA into each x node, which a
pin current left unsubtracted would move by 3.25 points. After extraction, at the ten corners of
the configuration (`make signoff` on the tree of commit 16a5ac8):

| row | greatest | at | at tt |
|---|---|---|---|
| classab_push_p | 0.26 % | ff_hot | 0.18 % |
| classab_push_n | 7.32 % | sf_cold_high | 1.14 % |
| classab_pull_p | 47.90 % | sf_cold_high | 17.76 % |
| classab_pull_n | 48.05 % | sf_cold_high | 17.36 % |

- Pushing is class AB: M12 and M19 take any current. At xn the pushed current reaches z through
  the N copy M24 and the P mirror M21, M18, which copy it short at three times their rest current
  (section 13.5); at xp it reaches z through M20 alone.
- Pulling is class A: once the feedback device is off, the P source M13 or M10 gives the pulled
  current and the partner M14 or M2 a little of it, and neither reaches z, so Iz moves by the
  feedback device's rest current only (section 13.2). At 125 C, where that current is largest,
  the pull rows read at most 3.7 % (sf_hot_high).
- Sensing M2's current with a P diode in its drain was tried in a trial netlist (devices M44 to
  M49). It was not kept, and its figures are not given here.

At the 40 crossing points of section 10 the classab bench finds no corner worse than the
configuration's for the three unmet rows: pull_p, push_n and pull_n are worst at sf_cold_high
1.62 V on the schematic and after extraction. push_p is worst after extraction at sf_hot_low
1.98 V, 0.2607 % against the configuration's 0.26 %, far inside its limit, so no corner joins the
configuration. The run took tubas.screen's run_point with the classab bench alone, outside the
project's commands, on the tree of commit 16a5ac8: on the schematic and on the netlist that `make
screen-extracted` writes (3 s and 117 s on eight cores).

Power-up. Section 5: the own row iy_ramp (rampup bench, with the kit's deep n-well to substrate
diode added) limits the current into y while the supply ramps with y held at 0.9 V.

## 9. Layout

tubas/layout/ draws the conveyor from the rendered netlist (`make layout`). The floorplan from the
top is the vdd n-well rows, the y n-well rows (the M4/M15 quad, then M3), tub 1 (M1), tub 2 (the
other NMOS in four rows), and a row of its own for the lead resistors R38 and R39. Each row has its
tap strip; each tub has its n-well ring with an n+ tap ring, then its p+ guard ring, both contacted
all round. Terminals reach met3 tracks through met2 stubs, and met2 trunks at the left join the
tracks of a net.

Matched pairs are in common centroid, each run closed by a one-finger dummy at both ends, all
fingers in one orientation. A dummy has every terminal on its body net, so LVS drops it.

| pair | units | pattern |
|---|---|---|
| M19/M20, M32/M33, M12/M24, M31/M26 (tub 2) | two of 2 fingers each | ABBA |
| M21/M18 (vdd n-well) | two of 1 finger each | ABBA |
| M28/M27 (vdd n-well) | two of half the fingers each | ABBA where the run fits a row, else AB over BA |
| M4/M15 (y n-well) | two of 16 fingers each | AB over BA in two rows |
| M2/M14 (tub 2) | one finger each | AB, all that the count allows |

Each mirror's ABBA run sits in the same row as its cascode's, or in the row next to it. M2 and M14
each have one 5 um finger, and splitting it would change their model bin, so their centroids are one
slot (2.0 um) apart.

Common centroid leaves signoff's mismatch figure where it was: alpha_p_mc reads 0.900 to 1.102 and
alpha_n_mc 0.887 to 1.107 (mean -/+ 3 sigma at tt over 40 samples, `signoff run` on the layout of
commit 9617d58), against 0.895 to 1.102 and 0.874 to 1.096 before (commit 691ca6a). The kit's
mismatch model draws each device on its own with no gradient across the die, and a device split
into units keeps its gate area, so the placement guards against gradients that this model does not
hold. The spread stays a stretch row out of reach of this topology (docs/sizing.md).

The x ports are drawn for low resistance. Each source column carries a met1 strip over its li1 down
to the source bar. The xp and xn tracks are three pitches wide, and their terminals take a stub
every 1 um along their bars. Each x trunk is a 1.6 um met2 line under a 1.6 um met4 strap, with
via2 and via3 arrays at every track, and the x pins are on met4.

With wire resistance the x ports read rxp 36.4 to 69.3 ohm and rxn 31.8 to 64.0 ohm over the 30
corner points, worst at ss -40 C 1.62 V (`signoff sim signoff/dccii.toml xport` with
`parasitics = "rc"` in a clone of commit 9617d58). The review run on the earlier layout, with one
narrow met2 trunk per port, read rxp 63.4 to 76.1 ohm and rxn 73.0 to 85.5 ohm over the nine points,
with alpha_n down to 0.973. On the resistive netlist of this layout `signoff sim signoff/dccii.toml
itransfer --samples 0` in the same clone reads alpha_p 0.9975 to 0.9982, alpha_n 0.9856 to 1.0052,
bw_p 153.0 to 284.3 MHz and bw_n 142.4 to 289.1 MHz over the 30 points.
The resistive netlist holds 17,130 resistors against the 7,058 of the review run, since every
stub and source strip adds its own fragments. Section 9.1 says how sign-off carries it.

Each res_high_po is a 0.35 um poly strip with 2.16 um contacted heads under rpm, psdm and npc, and
a polyres marker over the 2 um body, so that Magic extracts it with its drawn length. Magic names it
sky130_fd_pr__res_high_po_0p35, the kit's fixed-width wrapper of the same res_high_po model at
w = 0.35 um (4.943 kohm for both at 4 um, tt, in one ngspice run), and netgen matches the two names.

`signoff run --only drc,lvs,pex,lef` on the layout of commit 0389c87 finds it DRC clean in the kit's KLayout deck and
Magic's full rules and LVS matched, at 69.76 um x 153.64 um = 10,718 um2. The same generator writes
the LEF (lef/dccii.lef, committed, held to the built one by signoff's rebuilt check), and
symbols/dccii.sym is the xschem symbol in the port order.

`make check-rings` (rules/check_rings.py, KLayout Python) proves that every NMOS gate lies in a
deep n-well inside its tub's n-well ring and a p+ guard ring, that each ring is one closed piece,
and that every point of each ring's tap lies within its stated reach of a contact. It fails the
faults ring_gap (a gap of one minimum tap width cut in the p+ ring of tub 1) and dnw_removed
(tub 1 drawn without its deep n-well). The check numbers the tubs in its own order, bottom up.

### 9.1 Wire resistance in sign-off (design review DR23 and DR24)

`signoff run` extracts both cells with wire resistance (`parasitics = "rc"` on dccii and apf in
signoff/dccii.toml) and solves every deck with ngspice's KLU solver (`klu` in the [spice] options).

**KLU against the default solver.** We took the xport deck of ss_cold at 1.62 V from the run folder
of `signoff sim signoff/dccii.toml xport` on the resistive netlist of commit eb9299e, put a
.spiceinit beside it with `set ngbehavior=hsa` (signoff runs ngspice in that mode, and without it
the figures move by 0.3 %), and ran `ngspice -b run.sp` once with `klu` in the options line and
once without:

| solver | rxp ohm | rxn ohm | seconds, other cores loaded |
|---|---|---|---|
| KLU | 69.31089 | 63.98956 | 13.9 |
| default | 69.31148 | 63.99010 | 36.3 |

The two agree to 0.0009 %. A second pair of runs under heavier load took 49 s and 87 s.

**What each bench costs.** One run of each bench at ss_cold 1.62 V (offset at its first tt
sample), taken from the run folders of `signoff run` at commit afe1aca and rerun outside signoff on one
core with `/usr/bin/time ngspice -b run.sp`, in two passes: the deck as it was, then with
`noopiter` added, and the second pass in the opposite order. The other cores carried other runs
throughout, which spreads the seconds by up to a third between passes. The run counts are those of
a whole `signoff run`; the fault runs are xport for xn_feedback_tenth and feedback_wire_open_rx and
xstep for xp_compensation_removed.

| bench | runs, spec | runs, faults | s a run, plain Newton first | s a run, noopiter | run-seconds, noopiter |
|---|---|---|---|---|---|
| apf | 10 |  | 72.2, 82.3 | 61.9, 72.0 | 670 |
| classab | 10 |  | 35.5, 27.9 | 34.1, 19.6 | 269 |
| itransfer | 70 |  | 14.2, 15.7 | 13.3, 14.3 | 966 |
| offset | 40 |  | 8.9, 7.4 | 7.2, 6.5 | 275 |
| psrr | 30 |  | 8.2, 10.2 | 6.2, 8.8 | 224 |
| rampup | 30 |  | 18.2, 21.1 | 21.0, 23.0 | 661 |
| supply | 30 |  | 9.7, 9.3 | 6.9, 10.0 | 253 |
| vtransfer | 30 |  | 6.7, 10.7 | 6.0, 8.9 | 224 |
| xport | 30 | 60 | 11.1, 13.3 | 14.6, 12.5 | 1,219 |
| xstep | 30 | 30 | 49.1, 63.8 | 43.6, 53.0 | 2,899 |
| yport | 10 |  | 8.9, 12.4 | 7.8, 8.3 | 80 |
| zport | 30 |  | 7.7, 8.2 | 6.2, 7.6 | 208 |
| all | 350 | 90 | | | 7,946 |

The classab row is the deck of commit 16a5ac8, which sweeps its drives and solves to a reltol of
1e-5, timed the same way on the run folder of `make signoff` on that tree, with the other cores
idle.

The two passes agree on the printed figures of every bench to the last digit, but for rampup's
iy_ramp at 1e-6. With `noopiter` nine benches of twelve run faster in both passes (xstep by 11 and
17 %, apf by 14 and 13 %), rampup slower in both; the configuration keeps it. A whole run is some
7,900 run-seconds at these loaded figures, against 7,200 core-seconds in CI's 60 minutes on two
cores. The review's whole `signoff run` of the conveyor alone, before the filter, took 2,749 s under
`taskset -c 0,1`; its benches add up to some 7,250 run-seconds at the figures here, which two cores
cannot run in 2,749 s, so these loaded figures run long by a third at least. xstep was a third of
the whole, and its fault runs its 30 points one after another after the spec runs, so we let its
largest step go from 0.1 ns to 0.2 ns: at ss_cold, fs_hot_low and sf_cold_high, all at 1.62 V,
damp moves by 0.3 % at most and ring by 0.1 uV, and a run takes 22 to 29 s against 34 to 41 s
(the same decks rerun outside signoff, loaded as above). Any new transient bench of the conveyor should
be sized against this budget.

With that step, and with xp_compensation_removed first among the faults so that its 30 serial
xstep runs go beside the others on the second core, `taskset -c 0,1 bash .ci/run` on a fresh clone
of commit 47640d6 took 53 minutes with the machine otherwise idle: spec 2,178 s, faults 812 s.
The same command at commit c2d27d2, with the fault last, had spent 2,320 s on spec and started
that fault only after the two xport faults, which by its timings would have ended past 60
minutes; we stopped it there.

**Margins with and without wire resistance.** Least margin of each binding row over the 30 corner
points (a share of the limit, as in docs/rows.md) and the value where it falls, from `signoff run
signoff/dccii.toml` at commit afe1aca: whole as committed, and `--only spec` in a clone with
`parasitics = "c"` on both cells. The capacitance-only figures equal those of the same runs at
commit eb9299e, whose conveyor is drawn alike.

| row | limit | capacitance only | at | wire resistance | at |
|---|---|---|---|---|---|
| rxp | <= 100 ohm | 28.4 % (71.58) | ss_cold 1.62 V | 30.7 % (69.31) | ss_cold 1.62 V |
| rxn | <= 100 ohm | 28.4 % (71.57) | ss_cold 1.62 V | 36.0 % (63.99) | ss_cold 1.62 V |
| alpha_p | >= 0.97 and <= 1.02 | 2.2 % (0.9974) | fs_hot_high 1.98 V | 2.1 % (0.9982) | fs_hot_low 1.98 V |
| alpha_n | >= 0.97 and <= 1.02 | 1.0 % (0.9797) | sf_cold_high 1.62 V | 1.4 % (1.005) | fs_hot_low 1.98 V |
| beta_p | >= 0.95 and <= 1.02 | 1.5 % (0.9644) | sf_cold_low 1.62 V | 1.5 % (0.9645) | fs_hot_low 1.98 V |
| beta_n | >= 0.95 and <= 1.02 | 1.5 % (0.9644) | sf_cold_low 1.62 V | 1.6 % (0.9649) | fs_hot_low 1.98 V |
| bw_p | >= 100 MHz | 55.8 % (155.8) | sf_cold_high 1.62 V | 53.0 % (153) | sf_cold_high 1.62 V |
| bw_n | >= 100 MHz | 44.5 % (144.5) | ss_cold 1.62 V | 42.4 % (142.4) | sf_cold_high 1.62 V |
| idd | <= 400 uA | 14.9 % (340.2) | fs_hot_low 1.98 V | 16.4 % (334.3) | fs_hot_low 1.98 V |
| psrr_p | >= 40 dB | 46.6 % (58.65) | fs_cold_high 1.98 V | 46.5 % (58.6) | fs_cold_high 1.98 V |
| psrr_n | >= 40 dB | 46.8 % (58.72) | fs_cold_high 1.98 V | 46.7 % (58.67) | fs_cold_high 1.98 V |
| startup | >= 0.95 | 5.3 % (1) | fs_cold_high 1.62 V | 5.3 % (1) | tt_cold_high 1.8 V |
| damp_p | <= 0.2 | 78.3 % (0.04335) | fs_hot_low 1.62 V | 84.6 % (0.0308) | fs_hot_low 1.62 V |
| damp_n | <= 0.2 | 79.6 % (0.04075) | fs_hot_low 1.62 V | 85.1 % (0.02977) | fs_hot_low 1.62 V |
| ring_p | <= 1 mV | 99.7 % (0.0027) | sf_cold_high 1.62 V | 99.5 % (0.0048) | sf_cold_high 1.62 V |
| ring_n | <= 1 mV | 99.7 % (0.0031) | sf_cold_high 1.62 V | 99.4 % (0.0065) | sf_cold_high 1.62 V |
| iy_ramp | <= 100 uA | 70.9 % (29.13) | fs_hot_high 1.62 V | 71.8 % (28.18) | fs_hot_high 1.62 V |

Every row holds with wire resistance. The x ports read lower, not higher, which section 9.2
explains.

**Guard bands.** The sizing study scores a schematic design against the limits moved by the
extracted-over-schematic ratio of each row (design/dccii.toml, [study.guard]). A band only
tightens: a max row is scaled by the greater of 1 and its ratio, a min row by the lesser, so the
margins hold on the schematic value itself too, and alpha_p and alpha_n are guarded on both sides
of their window (tubas/study.py, guarded; tests in test_study.py). The bands now come from the resistive run
(`python -m tubas.study guards` on the values of `signoff run` and `make schematic-rows`, both at
commit afe1aca). rxn reads 0.859 to 0.962 of its schematic value and idd 0.981 to 0.987; as bands
these ratios leave the two limits where they are. The bandwidth rows read 0.36 to 0.49, alpha_n
1.006 to 1.008, and the damping rows 0.009 higher after extraction at most.

### 9.2 Why the x ports read lower with wire resistance

The straps between a follower's source and its x pin can only add to Rx, yet rxn falls by 7.6 ohm
and rxp by 2.3 ohm at ss_cold 1.62 V when the wires carry resistance. The cause is the vss rail,
not the x strap and not the node capacitances. We extracted the layout of commit afe1aca both ways
(`signoff extract`, once as committed and once from a copy of the configuration with
`parasitics = "c"`) and reran the xport deck of ss_cold 1.62 V with `ngspice -b` on each.

**Capacitance.** Every one of the 23 nets carries the same capacitance in both extractions to
0.01 fF (dn 86.14 fF, dp 92.89 fF, xn 185.9 fF, xp 190.0 fF, summed over every fragment of each
net). So the loop gain at 1 MHz is the same, and with it the part of Rx that rises past the
loop's pole near 1.7 MHz.

**Net by net.** We joined the fragments of one group of nets at a time in the resistive netlist,
dropped their resistors, and ran xport again. The contributions add up to within 0.1 ohm of the
whole change:

| resistance of | adds to rxp, ohm | adds to rxn, ohm |
|---|---|---|
| xp, xn | +0.71 | +0.99 |
| vss | -4.90 | -10.08 |
| vdd | +1.95 | +1.41 |
| every other net | -0.09 | -0.00 |
| sum | -2.34 | -7.67 |
| rc minus c, as simulated | -2.27 | -7.58 |

**The x strap, estimated from its squares.** Magic's typical sheet values (the kit's Magic tech file, extraction
section) are 0.125 ohm/sq for met1 and met2 and 0.047 ohm/sq for met3 and met4, so the trunk of a
1.6 um met2 line under a 1.6 um met4 strap runs at 0.034 ohm/sq. The pin sits at the top of the
trunk; the followers tap off 52 to 63 um below it on xn and 35 to 39 um below it on xp. The loop
senses Vx at the follower's sources and corrects Ix through the feedback device at the trunk's
bottom, so only the trunk from the pin to the follower tap-off carries all of Ix outside the loop:

| port | trunk squares to the tap-off | estimate, ohm | Magic's shared path, ohm | added to Rx, ohm |
|---|---|---|---|---|
| xn | 32.5, plus half a row pitch | 1.23 | 1.27 | +0.99 |
| xp | 21.8, plus half a row pitch | 0.80 | 0.83 | +0.71 |

Magic's figure is a DC solve of the x nets' resistors alone with 1 A into the pin. The follower
branch (3.9 ohm through the met3 tracks, stubs and contacts of 32 fingers) sits inside the loop and
counts divided by 1 + T, about 46, so 0.08 ohm. The added figure is smaller than the path because
Rx at 1 MHz is some 30 deg inductive and only the in-phase part adds.

**The vss rail.** M12, the xn feedback device, and its z copy M24 return about 2 A of signal current
per A of Ix through vss. M7, which sinks the follower's current from dn, shares their vss track
in row 11, while M5, the diode that sets M7's gate, sits one row up and nearer the vss pin on the
cell's 0.3 um met2 vss trunk. With 1 A into xn the sources of M5, M7 and M12 rise by 13.0, 32.6 and
64.5 ohm times that current. A rise of Vx raises M12's current, which lifts M7's source above M5's
by 19.5 mV per mA; M7 then sinks less, dn rises, and M12 takes more still. This positive feedback
inside the follower loop raises the loop gain at 1 MHz and lowers Rx. Written into the node
equation at dn,

    Rx = [1 + gm12 k12 + (gm12 - gds4) (gm7 (k5 - k7) - gds7 k7) / Yd] / [(gm4 + gmbs4 + gds4) (1 + T) + gds10 + gm2]

with k5, k7 and k12 those source rises per ampere and the small-signal values of the op printout at
ss_cold 1.62 V (gm12 430 uS, gm7 221 uS, T = 44.6 at -31 deg), the factor against ideal rails is
0.869; simulated it is 0.864 (rxn 63.99 ohm with the vss rail as extracted, 74.07 ohm with it
joined). xp is hit about half as hard, since its sink M16 sits in row 12 on its own track,
11.5 ohm above M5 against 19.5 ohm for M7. At fs_cold_high 1.62 V, where rxn falls most
(7.86 ohm), we have not repeated the net-by-net runs.

The estimate of Rx from the loop alone reads 67.0 ohm on the capacitance-only netlist against 71.6 ohm
simulated; the 6 % gap lies mostly in the imaginary part, and we have not traced it.

**The pin.** Each x pin is drawn on met4 across the top end of its trunk, 0.4 um above the first x
track, with no device above it, and Magic's port node is the label's node. So the pin is where a
user's wire lands, and no strap lies inside the measurement but outside the user's path.

The bench holds the vss pin at 0 V. A user's vss wire adds one common rise to every source in the
cell, which leaves k5 - k7, the term that lowers Rx, as it is; it adds to gm12 k12, the feedback
device's own degeneration (2.8 % at the cell's 64.5 ohm), which raises Rx a little. We have not
measured it. A source track of their own for M5 and M7 back to the vss pin would remove the shared
part inside the cell; the rows hold either way, so the layout stays as it is for this release.

## 10. Crossings (design review DR18)

The nine points of the specification hide mixed corners. `make screen` (tubas/screen.py) runs the
benches of every binding row (xport, itransfer, vtransfer, supply, psrr, rampup, xstep) on the
schematic at every process, -40 and 125 C, both passive sides and both supply ends, 40 points in
under a minute on 8 cores, and names for each row, and each side of a window, the point where it is
worst. tests/test_screen.py holds the pick to unequal values in both orders, a value just past a
limit, a missing point and a bench that does not print its figure.

On the sizes of commit 927acb4 the screen found 24 beta values under 0.95, the least 0.864 at sf
-40 C low passives 1.98 V, besides the damping rows of section 8. An operating point and a 1 MHz ac
run of the vtransfer bench's circuit at two of those points (tubas.header's corner header) show two
mechanisms:

| point | what moves | figures | follows |
|---|---|---|---|
| sf -40 C, low passives, 1.62 V | node b at 0.10 V, M6 at the edge of saturation | Vds6 99 mV against Vdsat 98 mV; gds6 19.7 uS against gm3 118 uS | b over y 0.856 |
| fs 125 C, low passives, 1.98 V | lvt P threshold 0.09 V, M4 in strong inversion | Vsd4 0.31 V against Vdsat 0.23 V; gds4 over gm4 7.9 % | x over b 0.93 |

Both mend with wider loop P devices at the same currents: a lower current density lowers Vsg3, which
lifts b above M6's knee, and lowers M4's Vdsat. M3, M4 and M15 keep their 1:2:2 ratio of width to
current, so Vx - Vy stays where it was. The screen on trial netlists with the three devices k times
wider (plain capacitor on dn and dp):

| k | least beta | greatest Rx | greatest damp | least bw_n |
|---|---|---|---|---|
| 1 (commit 927acb4) | 0.864 | 95.0 ohm | 0.594 | 326 MHz |
| 2 | 0.9465 | 61.9 ohm | 0.646 | 322 MHz |
| 3 | 0.9602 | 60.0 ohm | 0.701 | 314 MHz |
| 4 (chosen) | 0.9645 | 60.6 ohm | 0.750 | 305 MHz |

The wider followers load x and raise the damping figure, which the lead resistor of section 8 takes
back. With both changes the screen of the committed design finds no miss; docs/screen.md is its
report (generated by `make screen`). Every corner where a row is worst is a corner of
signoff/dccii.toml, the locked ss_cold among them:

| corner | process | temperature | passives | rows worst there |
|---|---|---|---|---|
| sf_cold_low | sf | -40 C | low | beta (least) |
| sf_cold_high | sf | -40 C | high | alpha_n (least), bw_n |
| ss_cold (locked) | ss | -40 C | high | Rx, bw_p |
| fs_cold_high | fs | -40 C | high | psrr |
| tt_cold_high | tt | -40 C | high | ring (0.7 uV) |
| fs_hot_low | fs | 125 C | low | alpha_p (least), idd, damp, iy_ramp |
| fs_hot_high | fs | 125 C | high | alpha (greatest) |
| sf_hot_high | sf | 125 C | high | beta (greatest) |

Each row with `at` runs at all three supplies of each corner, so `signoff run` judges every binding
row at 30 points after extraction. `make screen-extracted` runs the same screen on the extracted
netlist of `signoff extract`: it names the same eight corners and no miss (least bw_n 144.4 MHz,
greatest damp 0.026, least beta 0.9644), and at the configuration's corner points it reads the
values of `make rows` at commit 9907af6 to the printed digits.

## 11. All-pass filter (design review DR7 and DR8)

The DCCII paper's first-order voltage-mode all-pass filter (cell `apf`, docs/apf.md) is the first
block built around the conveyor. Its figure did not survive the paper's text extraction, so we
derived the circuit again before drawing it.

Port relations of the ideal conveyor, currents into the terminals (design review DR8):
Vxp = Vxn = Vy, Iz = Ixp - Ixn.

The filter: Vin at y; xp through R1 to node c, which C1 grounds; xn through R2 to signal ground;
z through R3 to signal ground, and the output at z. Nodal analysis, with every voltage taken
from signal ground:

    Ixp = -Vin s C1 / (1 + s C1 R1)      (the current leaves xp into R1 and C1)
    Ixn = -Vin / R2
    Iz  = Ixp - Ixn
    Vout = -Iz R3                        (Iz flows into z from R3)

    Vout / Vin = (R3 / R2) (s C1 (R2 - R1) - 1) / (1 + s C1 R1)

With R2 = R3 = 2 R1 = 2 R this is -(1 - s C1 R) / (1 + s C1 R): unit gain, 180 deg at DC, 90 deg at
fp = 1 / (2 pi R C1) and 0 deg far above it. The result agrees with the architecture's section 3.2.
With the wrong sign of Iz the filter is +(1 - s C1 R) / (1 + s C1 R), 180 deg away at every
frequency; the apf bench compares absolute phase (docs/apf.md), so it catches that
(test_apf.py::test_a_filter_of_the_wrong_sign_misses_by_half_a_turn).

R2 = R1 leaves -(R3/R1) / (1 + s C1 R1): a low-pass whose phase only tends to 90 deg, which is how
the named fault apf_r2_equals_r1 is caught.

tests/cases/ideal_apf.spice puts this circuit around the ideal conveyor of
tests/cases/ideal_dccii.sp with ideal parts; ngspice reads fp within 1 % of the hand value there
(tests/test_apf.py), which checked the derivation before the layout was drawn.

### 11.1 Gain over the band

Rz stands in parallel with R3 (section 6), and alpha and beta below 1 scale the output too. The
own windows admit beta 0.95, alpha 0.97 and Rz against R3 0.953, which together lose 1.1 dB. The
filter is held to 1 dB of unit gain from 10 kHz to 10 MHz (fp/100 to 10 fp), the own row apf_gain
of signoff/dccii.toml, judged at every corner point after extraction.

## 12. Bias cell (design review DR1 and DR22)

The bias cell (cell `bias`, ports `iout vdd vss`) is the real reference behind the bench model of
section 4. It keeps the model's core and law and replaces the ideal loop amplifier with
transistors; it adds a start-up path and sources its output into the conveyor's M5, as the model's
MO did. It is signed off on its own, and it sits inside the conveyor as the subcell Xbias
(section 12.6). templates/bias.spice.j2, sized by design/bias.toml, is rendered by `make netlist`,
and tubas/layout/bias.py draws it (`make layout`).

### 12.1 Circuit

| devices | what they do | size |
|---|---|---|
| Q1; Q20 to Q27 | pnp_05v5 diodes, collector and base at vss; one unit and eight units of the kit's 3.4 um emitter | 1 : 8 |
| R1 | res_xhigh_po from n2 to e2, carries Vbe1 - Vbe2 | w 1.41 um, l 7.8 um (section 13.1) |
| MA, MB, MO | pfet_01v8_lvt sources of the unit branch, the area branch and the output | w 4, l 2, 4 fingers each |
| M1, M2 | nfet_01v8_lvt input pair, gates at n2 and e1 | w 4, l 2, 12 fingers each |
| M3, M4 | pfet_01v8_lvt mirror load; M4 drives g, the gates of MA, MB, MO and M6 | w 4, l 2, 2 fingers each |
| M6, M7, M5 | the tail: M6 copies the branch current into the nfet_01v8 diode M7, M5 mirrors it into the pair | M6 as MA; M5, M7 w 4, l 2, 8 fingers |
| CC | cap_mim_m3_1 from g to vdd, the loop's dominant pole | 20 um x 20 um |
| MS10 to MS17 | pfet_01v8 stack, gates at nb, the weak pull-up of s | w 0.42, l 20 each, 8 in series |
| MS2 | nfet_01v8 copy of M7 that holds s at vss once the tail carries current | w 4, l 2 |
| MS3 | nfet_01v8 switch from g to vss, gate at s | w 1, l 1 |

The loop holds n2 at e1, so the area branch's smaller Vbe stands across R1:
I = Vt ln(8) / R1. Both inputs rise with the branch current at Vt/I volts per ampere and n2 at R1
more, so the feedback through R1 is the negative one. The amplifier takes its tail from the branch current, so
its gain follows the reference over temperature, and it sits at rest with its output g one P
gate-source voltage under vdd, where M3's diode sits too. At tt 27 C Vbe1 - Vbe2 reads 54.6 mV
against Vt ln(8) = 53.8 mV (`python -m tubas.bias headroom --corner tt --vdd 1.8`). The hand
value Vt ln(8) / R1, with R1 from a lone run at the same terminal voltages, is 4.64 uA against
4.76 uA simulated (tests/test_bias.py::test_output_at_tt_follows_the_ptat_law holds the two
within 5 %).

Start-up. With no current in the core the amplifier has no tail either, and CC holds g at vdd: the
zero state is an operating point too. While nb is low, the stack pulls s up and MS3 pulls g down,
which turns on the core and the tail. Once the tail carries current, MS2 sinks far more than the
stack gives, s falls to vss and MS3 is off. After start the path draws only the stack's current
with its gates at nb; the stack is long so that this stays under 1 % of the output at 125 C and
still lifts s past MS3's threshold at -40 C. A stack of four pfet_01v8_hvt, the first sizing, did
not start at ss -40 C 1.62 V within 100 us of the 1 ms ramp once it was made long enough for the
hot corners; the hvt threshold of 1.15 V at ss -40 C leaves almost no gate drive at 1.62 V.

### 12.2 Headroom at ss -40 C 1.62 V

Vbe is largest and the supply least here (DR22). `python -m tubas.bias headroom` takes the
operating point of the startup_path bench's circuit and bounds each node by the saturation
voltage (BSIM's Vdsat) of the devices on either side:

| node | what | V | window | margin V |
|---|---|---|---|---|
| e1 | Q1's emitter, M2's gate | 0.831 | Vgs2 + Vdsat5 = 0.572 to vdd - VdsatA = 1.519 | 0.259 |
| n2 | R1's top, M1's gate | 0.831 | 0.572 to 1.519 | 0.259 |
| t | tail | 0.304 | Vdsat5 = 0.045 to a - Vdsat1 = 0.834 | 0.259 |
| a | load diode | 0.871 | t + Vdsat1 = 0.341 to vdd - Vdsat4 = 1.520 | 0.530 |
| g | amplifier output, P gates | 0.869 | t + Vdsat2 = 0.341 to 1.520 | 0.528 |
| nb | tail diode | 0.627 | vss to vdd - Vdsat6 = 1.519 | 0.892 |
| s | start-up switch gate | 0.000 | vss to MS3's threshold 0.693 | 0.692 |
| iout | output into the conveyor's bias diode | 0.585 | vss to vdd - VdsatO = 1.519 | 0.934 |

The N-input pair leaves its tail 0.30 V above vss, where DR22 expected about 0.16 V; the P-input
pair that DR22 rules out would have needed about 1.19 V above its inputs. The tail is tightest at
125 C, where Vbe is least: the same run at fs 125 C low passives 1.98 V reads a least margin of
0.047 V, on the tail. The first sizing (pair of 2 fingers, tail of l = 4 um) had its tail under
M5's Vdsat there, and its output 3.5 % under the model at fs 125 C low passives 1.98 V; the wider
pair and tail brought the worst model error to 1.5 %.

### 12.3 Benches and the own check

Each bench feeds iout into an nfet_01v8_lvt diode of the conveyor's M5 size, the load of the ibias
pin, through a sense source.

| bench | figure | row | limit |
|---|---|---|---|
| startup | iout_ratio: output 100 us after a 1 ms ramp from 0 V, over its DC value | bias_startup (locked, stretch) | at least 0.95 |
| startup_slow | the same after a 100 ms ramp | own | at least 0.95 |
| startup_fast | the same after a 1 us ramp | own | at least 0.95 |
| line | line_change: output at 1.98 V less at 1.62 V, over its value at 1.8 V | bias_line (locked, stretch) | at most 5 % |
| bias_match | model_error: the output against benches/bias_model.sp at the same point | own (DR1), at 1.62, 1.8 and 1.98 V | at most 5 % |
| startup_path | startup_share: the stack's and MS3's current over the output | own | at most 1 % |

`make check-bias` (tubas/bias.py) runs them on the schematic at the 10 corners of the sign-off
configuration, each at its own supply and bias_match at all three, and prints each figure with its
limit; a run that cannot finish or does not print its figure is a miss. Three things in the decks
are not what an engineer would expect:

- Gmin stepping is off and e1 and n2 start near 0.6 V. With gmin stepping, ngspice put the cell on
  false operating points (n2 at 2.3 V, above the supply, at ss -40 C).
- The line bench steps the supply in a transient, not a DC sweep: the sweep jumped between points
  to false states (n2 at 2.9 V at tt 1.98 V, at -327 V at sf 125 C).
- The transients run with 10 uV of voltage tolerance instead of 1 uV. At 1 uV the first
  millivolts of the 100 ms ramp at 125 C took 84,000 steps in 2 ms; at 100 uV the start at
  tt -40 C low passives 1.98 V went wrong.

Output against the bench model at the nine points (`make check-bias` at commit c2c0930, uA):

| corner | 1.62 V cell, model | 1.8 V cell, model | 1.98 V cell, model | greatest error |
|---|---|---|---|---|
| tt 27 C | 4.757, 4.754 | 4.757, 4.768 | 4.757, 4.782 | 0.52 % |
| ss -40 C, res high | 3.246, 3.215 | 3.245, 3.226 | 3.245, 3.238 | 0.97 % |
| ff 125 C, res low | 7.418, 7.459 | 7.419, 7.477 | 7.421, 7.495 | 0.99 % |

The cell moves less with the supply than the model, whose ideal amplifier leaves n2 - e1 at a
thousandth of g. At the crossing corners of the configuration the greatest error is 1.51 % at
sf -40 C high passives 1.62 V. The other rows at the 10 corners, from `make check-bias` at
commit 4ec3d59, which adds noopiter to the spice options and reads the table above unchanged:

| row | worst value | at | limit |
|---|---|---|---|
| bias_startup | 1.000 at every corner | | at least 0.95 |
| startup_slow | 1.000 at every corner | | at least 0.95 |
| startup_fast | 0.9959 | sf -40 C low passives 1.62 V | at least 0.95 |
| bias_line | 0.092 % | fs 125 C low passives 1.98 V | at most 5 % |
| startup_path | 0.58 % (32 nA) | fs 125 C high passives 1.98 V | at most 1 % |

The start-up path draws 0.34 to 0.88 nA at -40 C and 9.2 nA at tt. `make check-bias` took
35 s on two cores, 80 runs.

Crossings. `python -m tubas.bias check --crossings` runs every bench at the 40 crossing points of
section 10 (260 runs, 215 s on two cores, commit c2c0930) and finds no miss: the least
startup_fast is 0.9889 at ss -40 C high passives 1.98 V, the greatest model error 1.51 %, line
change 0.092 % and start-up share 0.66 % at ff 125 C high passives 1.98 V.

After extraction the sign-off configuration judges the locked rows and three of the own ones
(bias_startup_slow, bias_startup_fast and bias_model_match, all stretch) at its 10 corners,
bias_model_match at all three supplies (`signoff run signoff/dccii.toml` on the layout of commit
98ceecb; `signoff sim` of each bench reads the same):

| row | worst value | at | limit |
|---|---|---|---|
| bias_startup | 0.99999 | sf -40 C low passives 1.62 V | at least 0.95 |
| bias_startup_slow | 1.000 | | at least 0.95 |
| bias_startup_fast | 0.99904 | fs -40 C high passives 1.62 V | at least 0.95 |
| bias_line | 0.092 % | fs 125 C low passives 1.98 V | at most 5 % |
| bias_model_match | 1.51 % | sf -40 C high passives 1.62 V | at most 5 % |

### 12.4 Without the start-up path

The fault startup_removed (tests/faults/startup_removed.patch) leaves MS1, MS2 and MS3 out. On a
patched copy `make check-bias` fails bias_startup and startup_fast at tt and at the five corners
at -40 C (iout_ratio 1.2e-6 to 3.1e-5), so the locked ramp catches the fault; the startup_path
bench cannot run without the devices it reads, which is a miss as well. The reference does start
without its path in simulation at some points, and we keep the case as it is:

- at the four corners at 125 C, on every ramp;
- on the 100 ms ramp at every corner.

We have not traced what lifts the core out of its zero state there; junction leakage, largest at
125 C and given the most time on the slow ramp, is the likely cause.

So neither the slow ramp nor the hot corners would show a lost start-up path; the 1 ms and 1 us
ramps at -40 C and 27 C do. After extraction the patched cell misses bias_startup at the five
corners at -40 C (iout_ratio 1.3e-6 to 2.3e-5) and starts at the four at 125 C and, unlike the
schematic, at tt 27 C (`signoff sim signoff/dccii.toml startup` in a patched copy).

The [[fault]] entry startup_removed of the sign-off configuration runs `make check-bias` on the
patched copy and looks for the miss of bias_startup. It cannot name the row itself: bias_startup
is a stretch row, and signoff's run of a stretch row alone judges nothing ("the check judged
nothing" in the first whole run with the entry).

### 12.5 Layout

tubas/layout/bias.py draws the transistors with the conveyor's row generator (section 9): P rows
in n-wells at vdd, every NMOS in one deep n-well tub at vss inside its p+ guard ring, the pairs
M1/M2, M3/M4 and MA/MB in common centroid with a dummy at each end, and met2 trunks at the left.
Under the tub lie the passives, from the left the pnp array, R1 and CC, and between the two a
channel of met3 tracks for vdd, g, n2 and e1, one each, which met4 risers from the passives reach.
The array's collector ring joins the tub's guard ring through one met1 strap at vss. e1 and n2
carry texts on the drawing layer, which Magic takes as the nets' names, so that the benches'
.nodeset finds them after extraction; they are no ports, and the LEF does not see them.

The pnp_05v5 is the project's own drawing from layers: a p+ emitter square at the kit's 3.4 um (or
0.68 um), an n-well under the pnpid marker (82/44) as the base with an n+ ring, and a p+ collector
ring outside the well. Magic takes the device from the marked well and the emitter's area alone
(a1 between 11.55 and 11.57 um2 for W3p40L3p40). The 1:8 pair is a 3 x 3 array with the unit of
one in the middle; neighbours share the collector ring, which puts their wells 1.31 um apart
(nwell.2a). Bases and collectors are tied at vss; the emitters run on met2 straps along each row
and met3 columns. R1 is the filter's res_xhigh_po primitive at the kit's 1.41 um width, the
filter's own, with one head slot (0.35 um until section 13.1). tests/test_layout_bias.py extracts the lone pnp at both emitters, the array and R1
through Magic: each is the kit's device, the array's middle unit alone is on e1, and Magic's full
DRC finds nothing.

`signoff run signoff/dccii.toml --only drc,lvs,pex,lef,rebuilt` with bias among the cells passes
DRC, LVS with sizes, extraction, LEF and the rebuilt LEF; the cell is 60.8 um x 97.7 um, 5,940 um2.
The first layout had two via3 cuts abutting at the foot of e1's riser, one via3 of 0.4 um for
KLayout (via3.1_b); the channel now sits 2.6 um above the passives.

### 12.6 Inside the conveyor (design review DR29 and DR30)

**Schematic.** dccii instantiates the cell as `Xbias ibias vdd vss bias`, whose output feeds M5's
diode at ibias; the conveyor's ports are `y xp xn z vdd vss` and the filter's `in out vcm vdd vss`.
build/netlist/dccii.spice holds no copy of the bias subcircuit: signoff takes it from its cell
list, and the project's own tools include build/netlist/bias.spice from beside the conveyor's
netlist (tubas/netlist.py, includes). The sizing study renders both into each trial's folder, so
every trial carries the real reference and its five branches in idd, and the start takes each
corner's bias current from the cell's own run.

**Layout.** tubas/layout/dccii.py draws the bias cell again from its netlist and places it under the
conveyor's rows, left edges aligned. Each of its three ports rises on met2 from its pin to a met3
wire of its own in a 2 um gap and meets the conveyor's trunk of the same net there; ibias keeps
the trunk position that it had as a port, so the conveyor's own drawing is unchanged. The cell is
69.88 um x 259.76 um, 18,151 um2, inside the area row's 20,000 um2; the filter grows to
105.22 um x 260.19 um. The top cell carries three texts on the nets that the benches name: ibias
on its trunk, and xbias_e1 and xbias_n2 on squares of met3 over the bias cell's channel tracks.
signoff names a matched netlist's inner nets as the schematic's, flattened (xbias/e1 becomes
xbias_e1), and under a layout fault it knows only the top cell's labels; with these texts the
benches' `v(xdut.xbias.e1)` reaches the same net in both cases. On a copy with the fault
feedback_wire_open, `signoff sim signoff/dccii.toml xport --corner ss_cold --at vdd=1.62` printed
no "Nodeset on non-existent node" warning and rxn 74,147 ohm; with the texts named e1 and n2 both
nodesets were dropped.

**Benches.** Every conveyor bench and the filter's start the reference as the cell's own benches
do, with gmin stepping off and e1 and n2 set near 0.6 V, and print vbias, M5's gate, at their
operating points (the ac benches keep the operating point of their first analysis with
`keepopinfo`). The own binding rows ref_xport to ref_apf hold it to at least 0.3 V: it reads
0.505 to 0.594 V running over the 30 corner points after extraction (the run below), and near
0 V in the zero state. Two benches changed on the way:

- rampup holds its step to 1 us. At 2 us, on the schematic at ss -40 C 1.8 V, R1's top node n2
  jumped to -224.7 V while the supply passed 1.30 V, a false state of res_xhigh_po's voltage
  coefficient that then drew 9.17 mA (idd_ratio 61.2). At 1 us and 0.5 us the same point starts
  cleanly, and so does the cell's own startup bench, whose 10 uV voltage tolerance the locked row
  does not take.
- yport drives y from Vy directly. Behind a 0 V sense source the extracted conveyor's operating
  point failed source stepping at 3 of the 10 corners in the first whole spec run, and at
  tt_cold_high the transient fallback left the reference at 0.089 V with ry 310 kohm: ref_yport
  failed there, which is what DR29 asked of it. A third nodeset, on M5's gate, mended that point
  but made source stepping fail at ff_hot and fs_hot_high, where the fallback ran for 16 minutes;
  without the sense source every corner converges by source stepping.

**Resistance extraction of the pnp array.** With the cell inside the conveyor, Magic's resistance
extraction left the collector of one pnp unit, always the bottom-middle one, on a node that no
resistor reaches, in 8 of 48 runs of signoff's own script on the same layout; the netlist then no
longer matched ("pnp_05v5_w3p40l3p40: 3 in the layout, 2 in the schematic") and every conveyor row
went unmeasured. Magic 8.3.629 gives each unit's collector two nodes (the substrate found at the
top side of the device, and the other three sides), reduces the substrate network unevenly where a
collector contact sits on a unit's centre line, and merges the nodes in an order that follows heap
addresses; one order drops a name that the device line has already taken (resis/ResMerge.c,
ResMergeNodes). A replay of the merges in all 9! orders lost the collector in 30.6 % of them, for
the bias cell alone too, where the order had so far been a harmless one. The collector rings now
leave the middle of each side without a licon (tubas/layout/primitives.py, pnp_05v5); no order
then loses a name, and 48 of 48 runs were correct. The cure rests on how Magic slices the
substrate, so a change of the array's geometry can bring the hazard back; a whole `signoff run`
shows it as unmeasured conveyor rows.

**Start-up twin (DR30).** `make check-startup` (tubas/bias.py) runs the locked startup row's bench,
rampup, on the conveyor's schematic at the five -40 C corners of the configuration. It reads
idd_ratio 1.000 at each; on a copy with the start-up path left out (the fault startup_removed_dccii,
the bias cell's own patch) it reads 2.7e-6 to 2.0e-5 and fails all five, and the operating point
before the ramp still shows the reference running (vbias 0.54 to 0.59 V), because the nodesets
start it. The five runs take about a second.

**Rows.** `bash .ci/run` on a clean clone of commit 25f8e57 (8 cores) ended SIGNOFF PASS in 15
minutes: every binding row at the 30 corner points after extraction with wire resistance, the
nine faults caught, DRC and LVS clean on all three cells. The least margins after extraction
against those of the adopted design with the bench model (docs/rows.md before and after; the
rows that move by more than 0.3 of a point):

| row | bench model | bias cell inside |
|---|---|---|
| rxn | 21.8 % at ss_cold 1.62 V | 22.0 % (78.03 ohm) at fs_cold_high 1.62 V |
| bw_p | 71.8 % at ss_cold 1.62 V | 72.5 % at ss_cold 1.62 V |
| bw_n | 65.0 % at ss_cold 1.62 V | 66.0 % (166.0 MHz) at ss_cold 1.62 V |
| idd | 13.3 % at fs_hot_low 1.98 V | 11.2 % (355.3 uA) at fs_hot_low 1.98 V |
| psrr_n | 46.1 % at fs_cold_high 1.98 V | 46.8 % at fs_cold_high 1.98 V |

idd gains the cell's two extra branches, 364.7 uA on the schematic at fs_hot_low 1.98 V against
the study's required 380 uA (`make schematic-rows` in the same run). The stretch rows move too:
alpha_p_mc now reads 0.939 to 1.082 and alpha_n_mc 0.926 to 1.064 over signoff's 40 samples,
where the bias cell's own devices draw mismatch as well and the seeds fall on other devices.
The guard bands in design/dccii.toml are merged with this run's (`python -m tubas.study
guards ... --with design/dccii.toml`): rxp's extracted value now reads 0.81 to 0.93 of its
schematic value, which leaves its band where it was, and alpha_p's high side rises from 1.003 to
1.006.

Crossings. `make screen` on the schematic at the 40 crossing points finds no miss (docs/screen.md).
Two new corners appear among the worst: ff_hot_low, which is the locked ff_hot, for iy_ramp, and
tt_cold_low for startup, which reads 1.000 at every point, so the worst is a tie in the sixth
digit; neither joins the configuration. `make screen-extracted`, run with the two changes below,
finds no miss either: rxn 78.03 ohm at fs_cold_high 1.62 V, idd 355.3 uA at
fs_hot_low 1.98 V, vbias at least 0.505 V; its new worst corners are ff_cold_low for alpha_p's
upper side (1.003) and sf_hot_low for startup's tie, both far inside their limits. Its first pass
needed two changes. Magic names the bias cell's R1 res_xhigh_po_0p35, the kit's fixed-width
wrapper, which the Makefile now writes back as res_xhigh_po at the width the name gives (0.35 um
then, 1.41 um since section 13.1), as it does for the lead resistors. And the screen's decks named the reference's nets as the schematic does
(xdut.xbias.e1), which the flat netlist calls xdut.xbias_e1: ngspice dropped the nodesets with a
warning, and at tt -40 C, both passive sides, the reference settled at 0.09 V, idd_ratio read
-2.2 and every ref row failed there. tubas/screen.py now gives a flat netlist's decks the flat
names, as signoff does for its own runs.

### 12.7 Open

- The start-up path's current reads the devices by name, so it is judged on the schematic only.
- The loop's stability has no row of its own; only the 1 us ramp and its settled ratio speak for it.
- The cell draws five branch currents (MA, MB, MO, M6 and the pair's tail) where the model drew
  three; the conveyor's idd row counts them now (section 12.6).
- The pnp array's resistance extraction rests on where the collector rings' contacts sit
  (section 12.6); a new array geometry wants its extraction run several times before it is
  trusted.

## 13. The z path, third attempt (design review DR32)

Three limits of the drawn structure remain (Sizing, section Adoption): alpha's spread under
mismatch, the pull side of each x port, which is class A, and Rx under mismatch at ss -40 C 1.62 V.
This section records the third attempt. Rx under mismatch sits at its limit (sections 13.1 and
13.5); no candidate of a new structure holds every binding row (section 13.4), so none is drawn, and alpha_p_mc, alpha_n_mc
and the pull rows stand as out of reach (section 13.6). The sweep found one change of size that
lowers classab_push_n's error with no other row moving, and it is drawn (section 13.5); the row
is still not met.

### 13.1 Rx under mismatch

The own stretch rows rxp_mc and rxn_mc hold mean + 3 sigma of Rx to 100 ohm over the xport
bench's 40 fixed-seed samples at ss_cold 1.62 V (signoff/dccii.toml). On the extracted conveyor
(`signoff sim signoff/dccii.toml xport --corner ss_cold --samples 40`, 85 s on four cores) rxp
reads 48.0 to 82.6 ohm with sigma 8.5 ohm, mean + 3 sigma 93.2 ohm, and rxn 60.3 to 94.7 ohm with
sigma 8.3 ohm, mean + 3 sigma 104.3 ohm, a miss. The nominal rxn there is 77.8 ohm, so the spread,
not the mean, takes the row out: a sigma of 11 % of Rx. The two rows share those 40 runs, which at that rate add
about 170 s to CI's wall time on two cores.

The spread is the reference's. Over 40 mismatch samples of the schematic at ss -40 C 1.62 V, M5's
current (the reference's output) has a sigma of 8.35 %, and rxn follows it with a correlation of
-0.93; every branch current of the conveyor moves with it, and the x-port devices' own mismatch
adds little. `python -m tubas.zpath rx` runs the same 40 samples with the reference changed:

| reference at ss_cold 1.62 V | M5 current uA | its sigma % | amplifier offset sigma mV | rxn mean ohm | rxn sigma ohm | rxn mean + 3 sigma ohm |
|---|---|---|---|---|---|---|
| committed | 3.241 | 8.35 | 1.95 | 72.4 | 7.01 | 93.4 |
| load x4 | 3.152 | 7.72 | 1.44 | 74.4 | 6.74 | 94.6 |
| R1 x16 area | 3.910 | 5.74 | 1.88 | 60.0 | 3.50 | 70.5 |
| R1 x16 area, same current | 3.242 | 5.96 | 1.95 | 72.0 | 5.00 | 87.0 |
| R1 x16 area, same current, load x4 | 3.153 | 5.14 | 1.44 | 74.0 | 4.63 | 87.9 |

- R1, res_xhigh_po at w = 0.35 um and l = 1.6 um, is the largest term: four times its width and
  length (w = 1.41 um, l = 7.8 um for the same current at ss -40 C) take the current's sigma from
  8.35 to 5.96 %, so R1 alone gave about 5.9 %.
- The amplifier's input offset, 1.95 mV against the 42 mV of Vt ln 8 at -40 C, is next, about
  4.7 %; four times the P load's fingers bring it to 1.44 mV.
- The same width at l = 6.45 um raises the current by a fifth, because a wider body carries less
  of its resistance in the heads; the sizes must be set for the current, not for the squares.

These are schematic figures, run outside CI (`python -m tubas.zpath rx` at commit 1271a98 with
the rx command added, 24 s on four cores). The reference's change carries into the bench model,
benches/bias_model.sp, whose R1 is the cell's (design review DR1).

We took R1 at w = 1.41 um and l = 7.8 um, in the cell and in the bench model, and left the
amplifier as it was: the larger load lowers the current by 3 % and gains little. The current
stays within 0.2 % of the old one at all ten corners of the configuration (one operating point
each on the schematic). The cell grows to 61.3 um x 97.7 um, 5,992 um2, and still fits under the
conveyor, whose outline does not move. `make signoff` on the tree of commit fccffbf ends SIGNOFF
PASS: rxn_mc reads 95.9 ohm and rxp_mc 84.5 ohm (mean + 3 sigma), both met; every binding row
keeps its least margin within 0.3 points (idd 356.2 uA at fs_hot_low 1.98 V, rxn 77.8 ohm at
fs_cold_high 1.62 V); `make check-bias` and `make screen` find no miss, and the screen's worst
corners are those of the configuration. `make screen-extracted` on the same tree (12 minutes on
four cores) finds no miss either; its worst corners outside the configuration are ff_cold_low
for alpha_p's upper side (1.003) and tt_hot_low for startup's tie at 1.000, as before the change,
and neither joins the configuration. The alpha rows moved too, alpha_p_mc to 0.929 to 1.080
and alpha_n_mc to 0.914 to 1.071. The same 40 seeds drew other mismatch once R1's size changed:
alpha_p of each seed correlates only 0.55 between this run and the clean-clone run of commit
eac9e2f (alpha_n 0.78), and with 40 samples a 3 sigma estimate moves by about a tenth from one
draw to another.

### 13.2 The class-AB partner's current copied to z

The architecture's first candidate copies the current of the class-AB partner (M14 for xp, M2 for
xn) to z beside the feedback device's, so that Iz follows an x port's current when it is pulled.
`python -m tubas.zpath classab` builds the candidate from the committed netlist (P diodes M40,
M42 in the partners' drains; M41 sources M14's copy into z; M43 turns M2's copy at the N mirror
M44, M45, which sinks from z) and runs the classab bench at the ten corners of the configuration
on the schematic. Greatest errors over the ten corners, in percent of 40 uA, on the tree of
commit 1271a98 (before R1 grew, section 13.1) with the classab bench of commit c95405d (8 s on
two cores):

| design | push_p | pull_p | push_n | pull_n |
|---|---|---|---|---|
| committed | 0.51 | 46.35 | 11.28 | 46.88 |
| partner copied | 0.51 | 34.34 | 11.28 | 29.03 |
| partner copied, M14 and M2 with bodies at their sources | 0.61 | 31.21 | 11.53 | 25.65 |

The copy leaves both pull rows far past their limit, because the partner carries little of the
pulled current. One operating point of the same schematic at ss -40 C 1.62 V at rest and with 40 uA
pulled out of xp, under the classab bench's loads (a probe deck run outside the project's
commands), shows it. At rest M14 carries 6 nA against M19's 21.6 uA. Pulled, M19 falls to nothing
and M15 from 13.0 to 0.08 uA as dp collapses to 0.3 mV, and xp drops 187 mV. M13, the P source into
xp, then gives 35.3 uA of the 40 uA and M14 only 4.8 uA, so Iz moves by M19's rest current, 21.6
uA. M14's threshold carries the body effect of Vsb = 0.9 V, which M1's does not (section 5), and it
is one eighth of M1's width, so the translinear loop M1, M14 gives it no quiescent current to speak
of. With its body at xp it rests at 0.44 uA against M1's 6.0 uA, its share of M1's width less the
port's offset, and carries 6.2 uA when pulled, with xp 103 mV down; still far too little to carry
the pulled current.

Class AB both ways therefore needs a partner that carries a share of the port's quiescent current,
which the translinear loop sets through M1 and M9, and a z copy that follows both; the supply
current of that share is what the next step must price against the idd row.

### 13.3 Copies less sensitive to threshold mismatch

alpha's spread is the copies' threshold mismatch times their gm/Id: M19 and M20 run at gm/Id of
about 20 at ss -40 C and 15 at tt (one operating point of the schematic at commit 1271a98). Two
ways out,
by hand:
- Copies in strong inversion behind a gate driver. The mirror must stay a replica of the
  feedback device, so the driver would carry both gates, and the area that brings alpha into its
  window (about 20 times the present gate area, docs/sizing.md) hangs about 0.8 pF on the driver
  (design review DR16: the follower drain from 0.3 to 1.1 pF). With its pole at three times the
  100 MHz bandwidth row, the driver needs 2 pi x 300 MHz x 0.8 pF = 1.5 mS, about 100 uA at gm/Id
  15, for each port: 555 uA against the 400 uA row with today's 355 uA.
- Degenerated copies. The feedback device's gm sets Rx, so it cannot be degenerated, and a
  degenerated copy of an undegenerated device is no mirror. A bypassed degeneration would need
  its capacitor's impedance well under 1/gm19 at 1 MHz, hundreds of pF.

The degenerated mirror is simulated in the next section; the gate driver stays a hand estimate.

### 13.4 The candidates in the sweep

`python -m tubas.zpath candidates` builds each candidate from the committed netlist and runs it
on the schematic as the study runs a trial: every binding row at the 30 points of the
configuration, alpha over the study's 16 samples at tt 1.8 V, rxn over the same 16 seeds at ss -40
C 1.62 V high passives, and the classab bench at the ten corners. Figures before the guard bands,
from one run of the command as committed in commit 1773563 on the tree of that commit, with the
classab bench of commit c95405d (1,081 s on three cores beside a sign-off run):

| candidate | alpha_p mean -/+ 3 sigma | alpha_n mean -/+ 3 sigma | least bw_p, bw_n (MHz) | greatest idd (uA) | rxn mean + 3 sigma at ss_cold (ohm) | push_p, pull_p, push_n, pull_n (%) | binding rows missed (of 30 points x rows) |
|---|---|---|---|---|---|---|---|
| committed | 0.938 to 1.059 | 0.902 to 1.064 | 410, 361 | 364.9 | 94.1 | 0.5, 46.3, 11.3, 46.8 | none |
| partner copied, M14 and M2 in the y tub, 8 fingers | 0.941 to 1.043 | 0.910 to 1.047 | 342, 289 | 480.1 | 81.6 | 1.2, 22.4, 12.9, 17.4 | 6, idd at ff 125 C |
| the same, 16 fingers | 0.944 to 1.032 | 0.916 to 1.030 | 236, 239 | 575.5 | 75.7 | 1.7, 20.2, 13.9, 16.3 | 19, idd and alpha_n |
| N mirror degenerated, res_high_po w 1 um l 2.5 um | 0.941 to 1.048 | 0.923 to 1.041 | 60, 57 | 364.0 | 142.5 | 5.3, 46.4, 16.1, 46.9 | 93, rxp, rxn, bw |
| N mirror degenerated, l 10 um, M7 and M16 cascoded | 0.943 to 1.047 | 0.912 to 1.033 | 17, 17 | 360.4 | 516.7 | 80.4, 45.0, 81.9, 46.0 | 239 |
| the same, followers M3, M4, M15 at l 2 um | 0.942 to 1.048 | 0.913 to 1.033 | 22, 22 | 358.8 | 514.4 | 80.4, 44.9, 82.0, 46.0 | 240 |
| the same, l 20 um | 0.694 to 0.955 | 0.693 to 0.881 | 2, 2 | 344.7 | 56,143 | 99.9, 51.1, 99.9, 52.5 | 421 |
| N mirror at w 2 um, l 2 um, 4 fingers | 0.967 to 1.017 | 0.924 to 1.024 | 38, 37 | 358.5 | 228.3 | 3.4, 46.6, 14.9, 47.5 | 182, rxp, rxn, bw |
| N mirror at w 1 um, l 3 um, 4 fingers | 0.901 to 0.972 | 0.865 to 0.964 | 7, 7 | 329.3 | 7,501 | 53.1, 47.3, 55.7, 48.9 | 354 |
| N mirror at w 2 um, l 4 um, 8 fingers | 0.965 to 1.017 | 0.924 to 1.022 | 25, 24 | 358.9 | 275.4 | 3.0, 46.5, 14.8, 47.4 | 180, rxp, rxn, bw |
| P mirror M21, M18 at 4 fingers | 0.938 to 1.059 | 0.901 to 1.068 | 402, 316 | 364.9 | 94.1 | 0.5, 46.3, 6.6, 46.7 | none |
| P mirror at 8 fingers | 0.938 to 1.059 | 0.903 to 1.068 | 389, 140 | 364.9 | 94.1 | 0.5, 46.3, 4.7, 46.7 | none |

The schematic must show about 243 MHz of bw for the row after the band (Sizing, section The study),
so the last candidate's 140 MHz fails after extraction although no schematic row misses.

The hand figures behind each, from one operating point of the schematic at tt and at ss -40 C
1.62 V per candidate (the probe deck of M12's gm/Id and of Vxn - Vdn, run on the same tree):

| candidate | M12's gm/Id at tt, ss_cold | 1 + gm Rs at tt | Vxn - Vdn at ss_cold (V) |
|---|---|---|---|
| committed | 15.6, 20.3 | 1 | 0.298 |
| degenerated, l 2.5 um | 15.5, 20.2 | 1.7 | 0.267 |
| degenerated, l 10 um | 14.3, 18.1 | 2.7 | 0.194 |
| N mirror at w 2 um, l 2 um | 6.7, 9.8 | 1 | 0.207 |
| N mirror at w 1 um, l 3 um | 3.0, 4.1 | 1 | 0.061 |

- The copies' threshold mismatch reaches alpha as gm/Id sigma(Vt) / (1 + gm Rs), and sigma(Vt)
  goes as one over the square root of the gate area, which is the capacitance on dn and dp. At the
  same capacitance, the stronger inversion at w 2 um, l 2 um halves gm/Id, and alpha_p's spread
  falls from 0.121 to 0.050 wide, into the window but for 0.003 at its low side. alpha_n's low side
  stays at 0.924; the P mirror, which only alpha_n's path has, is as committed in this candidate.
- Every change that lowers the copies' gm/Id lowers the feedback device's with it, since the copy
  must stay a replica: 1/Rx = gm2 + gm4 (1 + gm12 Zd) (section 3). The cascoded sinks bought no
  Rx back in the sweep, as a hand estimate expects: at 1 MHz the lead capacitor M38 (75 um2 of
  gate, about 0.6 pF) is some 0.27 Mohm, which sets Zd rather than the devices' output
  resistances. Rx rises 2.4 to 5.5 times and bw falls with it, where the rows leave no room (rxn 77.8 ohm against
  100 at fs -40 C 1.62 V after extraction). Holding gm12 at the lower gm/Id takes its current up by
  the same factor in M12, M24, M19 and M20: each halving of gm/Id costs about 4 x 33 uA at tt,
  past the 400 uA row, where the greatest idd already reads 364.9 uA on the schematic.
- The headroom at ss -40 C 1.62 V bounds the same move from the other side: M4's drain dn sits at
  M12's Vgs (plus Rs I), and M4 needs about 0.1 V under xn. At w 1 um, l 3 um only 61 mV is left,
  M4 leaves saturation, and the port opens (Rx in kohm).
- The partner copied at 8 and 16 fingers in the y tub (bodies at y, as M1's) carries a share of
  the quiescent current that the loop sets through M1 and M9; the pull errors fall from 46 % to
  16.3 to 22.4 %, not to 5 %, and the share raises the greatest idd by 115 and 211 uA. Section
  13.2 gives the reason: while M19 conducts, the SSF holds xp and M14's gate-source voltage does not move, so the partner
  takes the pulled current only once M19 is off and xp has dropped.
- The gate driver of section 13.3 stays a hand estimate, 555 uA against the 400 uA row.
- Rx's margin under mismatch is bought the same way, with current. The P sources M10 and M13 at
  22 fingers (21 committed), with the P mirror at four fingers, take rxn's mean + 3 sigma over the
  16 samples from 94.1 to 89.1 ohm and the greatest idd from 364.9 to 381.1 uA; at 23 fingers 84.9
  ohm and 397.2 uA (the same command with --only, on the working tree of commit 1ceffd8, 2
  minutes on eight cores).

No candidate holds every binding row with the alpha window or the pull rows met, so none is
drawn.

### 13.5 classab_push_n: the P mirror at four fingers

Pushing 40 uA into xn is class AB, yet with the P mirror at two fingers its error was 11.3 % at
sf -40 C high passives 1.62 V on the schematic (section 13.4). One operating point at that corner
at rest and with 40 uA into xn, under the classab bench's loads (a probe deck run outside the
project's commands, on the trees of commits 1773563 and c95405d), shows where it goes:

| P mirror M21, M18 | M12 takes | M24 copies | M18 gives z | M24's Vds at rest, pushed | m at rest, pushed | M26's Vds pushed |
|---|---|---|---|---|---|---|
| 2 fingers | 39.92 uA | 37.78 uA | 35.50 uA | 146, 91 mV | 0.357, 0.253 V | 0.16 V |
| 4 fingers (drawn) | 39.92 uA | 38.40 uA | 37.38 uA | 147, 93 mV | 0.403, 0.327 V | 0.23 V |

- The N cascodes' gate vcn is set for the quiescent current, so at 61 uA, three times that
  current, M12 sits at 100 mV of Vds and M24 a few mV lower, and M24 copies 3.8 to 5.4 % short.
- M21 with two fingers of 7.5 um needs more Vsg at 59 uA and pulls m down by 0.10 V, which leaves
  M26, the cascode whose drain is m, 0.16 V, and the P mirror loses another 6.0 %; it also takes
  M24's drain down with M26's source.
- Twice the P mirror's fingers lower its Vsg at the same current. The P mirror then loses 2.7 %
  and the N copy 3.8 %, and push_n falls to 6.6 % on the schematic with no other row moving;
  bw_n falls from 361 to 316 MHz, against the 243 MHz the row needs before the band (section
  13.4). Eight fingers take push_n to 4.7 % but bw_n to 140 MHz.

We drew M21 and M18 at four fingers (the study's p_mirror_m; the outline stays 69.88 um x 259.76
um). After extraction push_n stays past its 5 % limit at sf_cold_high (section 8), so the row
stays open, and it is not among the rows a proposal must keep ([study] keep of the conveyor's
design file). The N copy's loss is now the larger share.

The first `make signoff` with the change (on the working tree of commit 1ceffd8) held every
binding row after extraction but ended SIGNOFF FAIL: the fault apf_r2_equals_r1 could not be
judged, because its command, `make check-apf`, failed on the clean design.
- The schematic filter at fs -40 C high passives 1.62 V settled at a false operating point: R2's
  middle node at -2.37e9 V, where res_xhigh_po's voltage coefficient has turned the body's
  resistance negative, and with it xn at 1.541 V and the output at 1.568 V. The apf bench
  skipped gmin stepping because under KLU it found the same kind of false point at node c
  (All-pass filter); with four fingers source stepping lands on one too, under KLU and
  under ngspice's own solver alike, and dynamic gmin stepping finds the true point.
- The false point is the model's, not the circuit's. The rail shunts of rshunt carry the 7 mA by
  which the sources' currents fail to add up there, and a 100 us supply ramp of the same deck
  settles at the true point with either P mirror, as do 0.5 to 10 mA pushed into xn for 5 to 50 us
  (xn up to 1.59 V). A transient started at the false point (every node set with .ic) stays
  there, so a transient cannot tell a false point from a state. These transients of the check's
  deck at that corner ran outside the project's commands; tests/test_apf.py keeps the last one as
  a listed miss (test_the_filter_leaves_the_false_point, from the state that
  tests/cases/apf_false_point writes).

The apf bench now runs an operating point first and, where more than 100 uA leave the filter
through vcm and y, finds it again with dynamic gmin stepping (All-pass filter). With the two
fingers of before, `make check-apf` gives the same table to its last digit. With four it passes
at the ten corners and at the 40 crossings (`python -m tubas.apf check --crossings`), and falls
back at fs_cold_high 1.62 V only. `make screen` at the 40 crossings finds no miss (docs/screen.md):
alpha_n's least value rises from 0.9797 to 0.9841 and bw_n's least falls from 361 to 315.7 MHz,
both at sf or ss -40 C 1.62 V. Its one new worst corner, ff_cold_low, is startup's tie at 1.000
and does not join the configuration. `make screen-extracted` on the tree of commit 099768e (8 minutes
on six cores) finds no miss either: bw_n at least 160.8 MHz and alpha_n at least 0.9854, both at
sf or ss -40 C 1.62 V, rxn at most 77.76 ohm at fs_cold_high 1.62 V; its worst corners outside the
configuration are ff_cold_low for alpha_p's upper side (1.003) and sf_hot_low for startup's tie,
as before the change, and neither joins the configuration.

`make signoff` on the tree of commit 099768e ends SIGNOFF PASS. Against the run of the two-finger
design (the tree of commit ea58fe4) every binding row holds with its least margin moved little:
bw_n at least 160.8 MHz at ss_cold 1.62 V (166.6 before), alpha_n at least 0.9854 at sf_cold_high
1.62 V (0.9806), idd at most 356.3 uA (356.2) and rxn at most 77.8 ohm (77.8), and apf_gain at most
0.537 dB (0.618). The mismatch rows read alpha_p_mc 0.941 to 1.058, alpha_n_mc 0.926 to 1.068,
rxp_mc 92.3 ohm and rxn_mc 102.9 ohm, past its 100 ohm (95.9 before). The study's 16 samples on the
schematic read rxn's mean + 3 sigma 94.1 ohm with either P mirror, for the schematic keeps one
mismatch draw per instance; the extracted netlist has a device per finger, and four more devices
give signoff's 40 samples another draw, as R1's change did in section 13.1. A 3 sigma figure of 40
samples moves by about a tenth from one draw to another, and rxn_mc sits within that of its limit
in both, so it stays open (design review DR32).

### 13.6 Outcome of the third attempt

| attempt | what it tried | alpha_p_mc, alpha_n_mc | pull_p, pull_n | what stopped it |
|---|---|---|---|---|
| 1 | both z-path mirrors' gate area scaled at the same W/L (Sizing, section alpha's window under mismatch); a P diode sensing the partner's current (section 8) | 0.981 to 1.019 and 0.970 to 1.013 at 21 times the area, over the study's 16 samples | not given: the sensing diode's trial netlist was not kept | bw_n 19 MHz on the schematic |
| 2 | the 240-trial study, trial 32 adopted (Sizing, section Adoption) | 0.948 to 1.052 and 0.900 to 1.071 over signoff's 40 samples | 48.5 and 48.8 % at sf_cold_high after extraction (`signoff sim signoff/dccii.toml classab` on the tree of commit 6eb27d4, with the drive and arithmetic of the classab bench of commit c95405d) | every binding row kept; the sizes leave the structure's limits |
| 3 | the partner's current copied to z (section 13.2) and the candidates of section 13.4: the partner at a share of the quiescent current, the N mirror degenerated or in stronger inversion, the gate driver by hand | best 0.967 to 1.017 and 0.924 to 1.024 (N mirror at w 2 um, l 2 um, 16 samples) | 34.3 and 29.0 % copied; best 20.2 and 16.3 % (partner at 16 fingers) | Rx 2.4 to 5.5 times over, bw under 60 MHz, or idd 480 to 576 uA |

- alpha_p_mc and alpha_n_mc: out of reach at this supply. The window needs the copies' gm/Id
  sigma(Vt) about three times smaller at the same capacitance on dn and dp; stronger inversion,
  degeneration and area each trade it one for one against Rx, bw or idd, whose rows are binding.
  The locked limits file holds both rows, so the project's configuration cannot give them the
  out_of_reach key; the open items list says it, with the best figure.
- classab_pull_p and classab_pull_n: out of reach at this supply. Pulling is class AB only if a
  device besides M19 (M12) carries the pulled current while the SSF still holds the port; the
  paper's P feedback devices M11 and M17 do that, and they need vdd above x + Vdsat + |Vth,p|
  (section 1). The partner cannot, because its gate-source voltage does not move until the
  feedback device is off. The own rows carry the out_of_reach key with the three records in
  the sign-off configuration.
- classab_push_n is not met (section 8): the change of section 13.5 lowers its error, and the N
  copy's cascodes still lose the larger share. One change is recorded against it, so it stands
  as an open row, not as out of reach. push_p is met.
