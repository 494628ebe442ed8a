# TUBAS conveyor at 1.8 V: topology study and design

This page is the design record of the DCCII conveyor (cell `dccii`). It keeps what the DCCII paper
is about (Section II.A, Fig. 2): the class-AB translinear loop at the input (Ry, equation (2)), a
super source follower (SSF) with local feedback at each x port, the current subtractor and the z-port
mirrors (Rz, equation (5)); and it moves the stage to one 1.8 V supply (1.62 to 1.98 V) with the
signal ground at 0.9 V.

All figures on this page come from `make topology` (tubas/topology.py: one ngspice run per candidate
and corner point, the bench-side bias model of section 4, y at 0.9 V, z loaded by 1 kohm, the x
port not driven loaded by 10 kohm, currents into the terminals) unless a row names another run.

## 1. Why the paper's stage does not work at 1.8 V

The architecture's study (the SSF headroom study of the plan) found both feedback devices of the
paper's xn stage off at ss -40 C 1.62 V. Two causes, both structural: two local loops on one x node
leave the feedback devices' quiescent current unset (KCL at x fixes only their difference), and the
N follower whose drain drives a P feedback device from vdd needs vdd above x + Vdsat + |Vth,p|.
Candidate A below confirms it at the nine points with the project's bias model.

## 2. Candidates

| cand | x port | feedback device's quiescent current | paths to z |
|---|---|---|---|
| A | the paper as drawn: N follower M2 with P feedback M11, and P follower M4 with N feedback M12, on one node | unset | not built (the stage fails first) |
| B | one SSF per port: P follower M4 with N feedback M12; N follower M2 (drain at vdd) as the plain class-AB partner | I2 - I7, with I2 mirrored from M1 through the loop | xp: N copy of M19 at z; xn: N copy of M12 into a P mirror into z; no cascodes |
| C | as B | set by construction: a P source M10 into x gives I12 = I10 + I2 - I7, with M2 narrow | as B, with one N cascode M26 gated from node a |
| E (chosen) | as C | as C | as C, with every sense device cascoded: N cascodes M31, M32, M33, M26 at vcn; a wide-swing P mirror M21/M28, M18/M27 at vcp |

Every candidate's table (nine points, `make topology`; "least sat. margin" names the device with the
least |Vds| - Vdsat at that point; Rz of candidate A is its test resistor, since A has no z stage):

| cand | corner | vdd | Ibias uA | idd uA | Vx-Vy mV | Rxn ohm | Rxn at M12 W/10 | Rxp ohm | alpha_p | alpha_n | bw_p MHz | bw_n MHz | Rz kohm | copy_p % | copy_n % | least sat. margin mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 1.62 | 4.72 | 52 | -2.5 | 1904 | 2082 | 1904 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 -62 |
| A | tt | 1.8 | 4.72 | 59 | 0.9 | 214 | 641 | 214 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M10 73 |
| A | tt | 1.98 | 4.72 | 74 | 2.2 | 60 | 257 | 60 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M10 153 |
| A | ss_cold | 1.62 | 3.19 | 36 | -2.1 | 2762 | 2762 | 2762 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 -28 |
| A | ss_cold | 1.8 | 3.19 | 38 | 0.9 | 3903 | 3914 | 3903 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M10 99 |
| A | ss_cold | 1.98 | 3.19 | 39 | 2.4 | 4162 | 4296 | 4162 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M6 115 |
| A | ff_hot | 1.62 | 7.41 | 144 | -2.9 | 44 | 299 | 44 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 -133 |
| A | ff_hot | 1.8 | 7.41 | 268 | -0.3 | 23 | 299 | 23 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M9 37 |
| A | ff_hot | 1.98 | 7.41 | 367 | 1.7 | 19 | 294 | 19 | 0.000 | 0.000 | nan | nan | 999001 | nan | nan | M4 95 |
| B | tt | 1.62 | 4.72 | 117 | 2.7 | 69 | 367 | 69 | 0.944 | 0.925 | 237 | 163 | 173 | -0.06 | 0.70 | M9 -62 |
| B | tt | 1.8 | 4.72 | 139 | 3.0 | 57 | 428 | 57 | 0.945 | 0.938 | 262 | 197 | 144 | -0.05 | 2.51 | M9 110 |
| B | tt | 1.98 | 4.72 | 150 | 3.2 | 53 | 460 | 53 | 0.945 | 0.949 | 267 | 208 | 136 | -0.04 | 4.41 | M4 244 |
| B | ss_cold | 1.62 | 3.19 | 69 | 7.3 | 112 | 357 | 111 | 0.935 | 0.890 | 127 | 94 | 255 | -0.22 | -2.44 | M26 -45 |
| B | ss_cold | 1.8 | 3.19 | 84 | 7.6 | 84 | 357 | 84 | 0.940 | 0.928 | 151 | 135 | 196 | -0.20 | 1.46 | M26 91 |
| B | ss_cold | 1.98 | 3.19 | 92 | 7.8 | 75 | 369 | 75 | 0.942 | 0.947 | 159 | 148 | 177 | -0.19 | 4.33 | M6 115 |
| B | ff_hot | 1.62 | 7.41 | 196 | -3.1 | 54 | 549 | 54 | 0.942 | 0.933 | 569 | 376 | 122 | 0.06 | 2.63 | M9 -133 |
| B | ff_hot | 1.8 | 7.41 | 234 | -2.6 | 46 | 630 | 46 | 0.942 | 0.940 | 656 | 463 | 107 | 0.06 | 3.62 | M9 37 |
| B | ff_hot | 1.98 | 7.41 | 250 | -2.4 | 44 | 653 | 44 | 0.941 | 0.947 | 688 | 490 | 104 | 0.07 | 4.86 | M3 137 |
| C | tt | 1.62 | 4.72 | 142 | 3.1 | 58 | 951 | 58 | 0.987 | 0.961 | 856 | 621 | 136 | -0.06 | -0.16 | M9 -62 |
| C | tt | 1.8 | 4.72 | 148 | 3.2 | 56 | 1016 | 56 | 0.987 | 0.977 | 874 | 645 | 135 | -0.05 | 2.20 | M9 110 |
| C | tt | 1.98 | 4.72 | 152 | 3.2 | 55 | 1072 | 55 | 0.986 | 0.991 | 886 | 661 | 134 | -0.04 | 4.33 | M4 243 |
| C | ss_cold | 1.62 | 3.19 | 97 | 7.9 | 71 | 635 | 71 | 0.987 | 0.929 | 780 | 175 | 158 | -0.22 | -3.95 | M26 -73 |
| C | ss_cold | 1.8 | 3.19 | 102 | 8.0 | 69 | 676 | 69 | 0.987 | 0.968 | 801 | 565 | 153 | -0.20 | 0.51 | M26 73 |
| C | ss_cold | 1.98 | 3.19 | 106 | 8.0 | 67 | 716 | 66 | 0.987 | 0.986 | 823 | 590 | 150 | -0.19 | 3.42 | M6 115 |
| C | ff_hot | 1.62 | 7.41 | 217 | -2.8 | 51 | 1862 | 51 | 0.985 | 0.971 | 885 | 631 | 107 | 0.05 | 2.04 | M9 -133 |
| C | ff_hot | 1.8 | 7.41 | 226 | -2.7 | 50 | 1923 | 50 | 0.985 | 0.984 | 905 | 652 | 111 | 0.06 | 3.82 | M9 37 |
| C | ff_hot | 1.98 | 7.41 | 231 | -2.7 | 49 | 1970 | 49 | 0.985 | 0.995 | 919 | 662 | 114 | 0.07 | 5.38 | M3 137 |
| dccii | tt | 1.62 | 4.72 | 145 | 2.2 | 39 | 1222 | 39 | 0.996 | 0.990 | 388 | 389 | 3869 | -0.00 | -0.40 | M9 70 |
| dccii | tt | 1.8 | 4.72 | 149 | 2.2 | 38 | 1338 | 38 | 0.996 | 0.993 | 397 | 399 | 4172 | -0.00 | -0.19 | M18 173 |
| dccii | tt | 1.98 | 4.72 | 153 | 2.2 | 37 | 1451 | 37 | 0.996 | 0.995 | 406 | 410 | 4219 | -0.00 | 0.00 | M21 176 |
| dccii | ss_cold | 1.62 | 3.19 | 94 | 5.4 | 52 | 814 | 52 | 0.996 | 0.986 | 349 | 340 | 4566 | -0.00 | -0.68 | M9 70 |
| dccii | ss_cold | 1.8 | 3.19 | 98 | 5.5 | 50 | 916 | 50 | 0.996 | 0.990 | 361 | 351 | 4826 | -0.00 | -0.39 | M6 104 |
| dccii | ss_cold | 1.98 | 3.19 | 102 | 5.5 | 48 | 1026 | 48 | 0.996 | 0.994 | 372 | 361 | 4828 | -0.00 | -0.13 | M6 104 |
| dccii | ff_hot | 1.62 | 7.41 | 232 | -1.4 | 34 | 2241 | 34 | 0.995 | 0.990 | 426 | 459 | 2532 | 0.00 | -0.28 | M9 45 |
| dccii | ff_hot | 1.8 | 7.41 | 238 | -1.4 | 34 | 2316 | 34 | 0.995 | 0.994 | 436 | 475 | 2855 | 0.00 | -0.04 | M3 139 |
| dccii | ff_hot | 1.98 | 7.41 | 242 | -1.4 | 33 | 2381 | 33 | 0.995 | 0.996 | 443 | 484 | 2915 | 0.00 | 0.12 | M3 139 |

Saturation margin |Vds| - Vdsat of every device, least over the nine points (the node-window check:
a negative margin is a device that has left saturation, and where):

- A: M9 -133 (ff_hot 1.62), M10 -100 (ff_hot 1.62), M13 -100 (ff_hot 1.62), M7 45 (ss_cold 1.62), M16 45 (ss_cold 1.62), M4 95 (ff_hot 1.98), M15 95 (ff_hot 1.98), M6 115 (ss_cold 1.98), M3 137 (ff_hot 1.62), M8 240 (ff_hot 1.62), M2 315 (ff_hot 1.62), M14 315 (ff_hot 1.62), M1 346 (ff_hot 1.62), M5 411 (ff_hot 1.62), M11 501 (ff_hot 1.62), M17 501 (ff_hot 1.62), M25 599 (ss_cold 1.62), M12 660 (ff_hot 1.98), M19 660 (ff_hot 1.98)
- B: M9 -133 (ff_hot 1.62), M26 -45 (ss_cold 1.62), M6 115 (ss_cold 1.98), M3 137 (ff_hot 1.62), M21 203 (ff_hot 1.62), M4 225 (ff_hot 1.98), M15 225 (ff_hot 1.98), M8 240 (ff_hot 1.62), M7 271 (ff_hot 1.62), M16 271 (ff_hot 1.62), M1 346 (ff_hot 1.62), M5 409 (ff_hot 1.62), M18 445 (ff_hot 1.62), M25 599 (ss_cold 1.62), M2 638 (ff_hot 1.62), M14 638 (ff_hot 1.62), M24 700 (ff_hot 1.98), M12 749 (ff_hot 1.98), M19 749 (ff_hot 1.98), M20 754 (ff_hot 1.98)
- C: M9 -133 (ff_hot 1.62), M26 -73 (ss_cold 1.62), M6 115 (ss_cold 1.98), M3 137 (ff_hot 1.62), M21 208 (ff_hot 1.62), M4 231 (ss_cold 1.98), M15 231 (ss_cold 1.98), M8 240 (ff_hot 1.62), M7 284 (ff_hot 1.62), M16 284 (ff_hot 1.62), M10 299 (ff_hot 1.62), M13 299 (ff_hot 1.62), M1 346 (ff_hot 1.62), M5 409 (ff_hot 1.62), M18 426 (ff_hot 1.62), M25 599 (ss_cold 1.62), M2 638 (ff_hot 1.62), M14 638 (ff_hot 1.62), M24 707 (ff_hot 1.62), M12 756 (ff_hot 1.98), M19 756 (ff_hot 1.98), M20 760 (ff_hot 1.98)
- dccii: M9 45 (ff_hot 1.62), M27 69 (ff_hot 1.62), M6 104 (ss_cold 1.98), M18 117 (ss_cold 1.62), M24 124 (ss_cold 1.62), M21 126 (ss_cold 1.98), M20 130 (ss_cold 1.62), M12 130 (ss_cold 1.62), M19 130 (ss_cold 1.62), M26 137 (ff_hot 1.62), M3 139 (ff_hot 1.62), M8 198 (ff_hot 1.62), M4 217 (ss_cold 1.98), M15 217 (ss_cold 1.98), M36 272 (ff_hot 1.62), M28 283 (ff_hot 1.62), M7 300 (ff_hot 1.62), M16 300 (ff_hot 1.62), M1 328 (ff_hot 1.62), M31 339 (ff_hot 1.98), M32 339 (ff_hot 1.98), M33 341 (ff_hot 1.98), M35 350 (ff_hot 1.62), M5 411 (ff_hot 1.62), M34 444 (ff_hot 1.62), M10 450 (ff_hot 1.62), M13 450 (ff_hot 1.62), M37 538 (ff_hot 1.62), M2 646 (ff_hot 1.62), M14 646 (ff_hot 1.62), M25 709 (ss_cold 1.62)

What the table shows:
- A: Rx is 1.9 to 4.2 kohm at ss -40 C and at tt 1.62 V, the plain-follower value; it meets 100 ohm
  only at ff 125 C, where the lvt P feedback device's threshold falls to about 0.14 V. The P sources
  M9, M10 and M13 leave saturation at 1.62 V. A is ruled out.
- B: the feedback current is a difference of two large currents, and I2 moves exponentially with the
  few mV of offset that the loop's Vds mismatch leaves: M12 carries 5.7 uA at ss -40 C against 69 uA
  at ff 125 C in the first sizing, alpha is 0.89 to 0.95 because the wide M2 takes a share gm2/G of
  the x current, and Rx is 112 ohm at ss -40 C 1.62 V.
- C: setting the feedback current by construction brings Rx to 49 to 71 ohm and alpha_p to 0.985;
  alpha_n still misses (0.929 at ss -40 C 1.62 V, copy error -4 % to +5.4 %): the xn path's N copy
  and P mirror see other drain voltages than M12, and a single N cascode gated from a is in triode
  at 1.62 V.
- E: every sense device and its copy see the same drain voltage by construction (N cascodes at
  vcn; a wide-swing P mirror whose two halves both sit at vdd - Vsd at vcp), so the copy error is
  within 0.7 % at all nine points; Rx is 33 to 52 ohm, alpha_p 0.995 to 0.996, alpha_n 0.986 to
  0.996, bandwidth 340 MHz or more, Rz 2.5 to 4.8 Mohm, idd at most 242 uA with the bias model.
  Every device keeps at least 45 mV of saturation margin (M9 at ff 125 C 1.62 V).

E is chosen: it is the only candidate that meets every row the study measures at all nine points,
and its margins are set by construction (KCL and matched drain voltages), not by a balance of
thresholds across corners.

## 3. The chosen stage (E)

Input loop: M9 sources I0 into node a; M1 (N diode, a to y) and M3 (P diode, y to b) carry it through
y; M6 sinks it from b. The followers of each x port take their gates from a and b, so by the loop
Vsg4 = Vsg3 when M4 carries the same current density as M3, and x follows y.

x port (xn; xp is the same with M13 to M16, M19, M32): M4 is the SSF's follower; M7 fixes its
current, so its drain dn moves only with the x current; M12, gate on dn, is the local feedback
device that sinks the x current; M31 cascodes it. M10 sources a fixed current into x, so that
I12 = I10 + I2 - I7 at rest: the "defined current difference at the x node" of the plan. M2, a
narrow N follower from a, is the class-AB partner: near cut-off at rest, it sources the current when
a signal pulls x below y by more than M12's quiescent current (section 6).

Small-signal, with r_d the resistance at dn (M4's and M7's output resistances in parallel):

    1/Rx = gm2 + gm4 (1 + gm12 r_d)          alpha = gm4 gm12 r_d / (gm2 + gm4 (1 + gm12 r_d))

so Rx falls with the loop gain gm12 r_d, and the current that M2 and M4 take (their share of 1/Rx)
is what keeps alpha below 1. M4, M15 and M3 are 2 um long for r_d; M2 is narrow for a small gm2.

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

### 3.2 The xn feedback device and its named fault

M12 runs in moderate inversion (it carries about two thirds of I10; its gm sets the loop gain). The
design review (DR3) asked for a gm/ID bound on it so that the named fault, M12 at a tenth of its
width, is caught. A second review of the plan pointed out that such a bound would make the design
weaker so that a fault gets caught, which the project's rules forbid; the bound is therefore not
written and M12 is sized on performance. The fault is caught anyway: with M12 at W/10, Rxn is 814 to
2381 ohm at the nine points (column "Rxn at M12 W/10"), because M12's quiescent current is fixed by
KCL, so a tenth of the width raises its gate (node dn) by the extra Vgs it needs, which takes M4
to the edge of saturation (margin 38 mV at ss -40 C 1.62 V, 2 mV at tt 1.8 V, -70 mV at ff 125 C
1.98 V, from run_point of tubas/topology.py on build/study/dccii_m12_tenth.sp) and cuts the loop
gain.

## 4. Bias law (design review DR1)

benches/bias_model.sp is a PTAT reference built of the real pnp_05v5 (1:8, eight separate
instances, since the kit's subcircuit does not scale its area with `mult`) and res_xhigh_po
(w = 0.35 um, l = 1.6 um), with only its loop amplifier ideal. Its output current into ibias:

| corner | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tt 27 C | 4.72 uA | 4.72 uA | 4.72 uA |
| ss -40 C, res high | 3.19 uA | 3.19 uA | 3.19 uA |
| ff 125 C, res low | 7.41 uA | 7.41 uA | 7.41 uA |

(column "Ibias" of the table above): 0.68x to 1.57x of tt. The conveyor's branch currents scale with
it, so the supply current peaks at ff 125 C 1.98 V: 242 uA with the model's own three branches,
against the 400 uA row. A PTAT current keeps the weak-inversion gm of the followers nearly constant
over temperature, which is why Rx moves only from 33 to 52 ohm.

## 5. Tubs (design review DR13)

| tub | devices | tied to |
|---|---|---|
| one deep n-well tub, isolated p-well | the y-referred NMOS: M1, M2, M14 (sources at y or at an x port) | p-well to y; the deep n-well's n-well ring also to y |
| one n-well | the y-referred PMOS: M3, M4, M15 | y |
| n-well(s) | every other PMOS | vdd |
| p-substrate | every other NMOS | vss (the one ground that taps the substrate) |

The deep n-well's ring is tied to y, not to vdd: the p-well and the deep n-well then sit at the same
potential, so no junction of the tub is forward-biased when y is driven before the supply comes up,
and the p-well / deep n-well / substrate PNP has its emitter and base shorted (the second review's
case on the tub at power-up). The tub's deep n-well to substrate junction is reverse-biased by Vy.

## 6. Derived targets (design review DR12)

| target | why | E at the nine points |
|---|---|---|
| Rz at least 50 kohm | alpha >= 0.97 into 1 kohm needs 32 kohm with a perfect mirror | 2.5 to 4.8 Mohm |
| Rz for the all-pass filter's gain | R3 = 40 kohm stands in parallel with Rz: gain Rz / (Rz + R3); 0.95 needs about 760 kohm | gain 0.984 or more at 2.5 Mohm |
| copy-gain error within 1 % | alpha's window is -3 % / +2 % | -0.68 % to +0.12 % (columns copy_p, copy_n) |
| each copy's reference drain near the copy's drain | copy error from Vds | all sense devices at their cascodes' source voltage |

## 7. Rows on the schematic and after extraction

Filled from `signoff sim signoff/dccii.toml BENCH --schematic` and from the report of
`signoff run signoff/dccii.toml`; see section 8.
