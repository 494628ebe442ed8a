# Equation-level port model of the conveyor

tubas/model.py writes the expressions below as functions of small-signal parameters. The reference
is the DCCII paper (translinear-loop CMOS second-generation differential current conveyor with
super-source-follower x ports, and first-order all-pass filters), Section II.A: equation (2) for Ry,
equation (5) for Rz, and the SSF pairs of Fig. 2 for Rx. Each is derived again here for the 1.8 V
conveyor of docs/design.md section 3. Notation: a body term (gmb) counts only where the bulk is not
tied to the source; C are whole node capacitances (gate with its overlaps, drain with its
junction); every figure is at 1 MHz, s = j 2 pi 1 MHz.

## Rx of an SSF port (xn: M2, M4, M7, M12, M31, M10; xp: M14, M15, M16, M19, M32, M13)

In the xport bench y is an ideal source, so the loop nodes a and b are at AC ground. A test voltage
vx at x gives:

- node cn (M12's drain, M31's source): gm12 vdn + gds12 vcn = gds31 (vx - vcn) - (gm31 + gmb31) vcn,
  so M31 passes k gm12 vdn + gcas vx into x, with g31 = gm31 + gmb31 + gds31,
  k = g31 / (g31 + gds12) and gcas = gds31 gds12 / (g31 + gds12), the cascode's output conductance;
- node dn: M4 passes g4 vx - gds4 vdn into dn (g4 = gm4 + gmb4 + gds4; M4's bulk is at y), and dn
  leaves through gds4, gds7 and Cd, so vdn = g4 Zd vx with Zd = 1 / (gds4 + gds7 + s Cd);
- Cd: the gate of M38 (the compensation capacitor, behind the 2.95 kohm lead resistor R38), the
  gates of M12 and its copy M24, the drains of M4 and M7. R38 with M38's 0.64 pF has its corner near
  85 MHz, so at 1 MHz the model takes M38's gate as tied to dn (tubas.model folds a resistor that
  feeds only gates into its driving node; tests/test_model.py).

The currents into x (M2, bulk at vss: gm2 + gmb2 + gds2; M10: gds10) add up to

    1/Rx = gm2 + gmb2 + gds2 + gds10 + gcas + g4 (1 + (k gm12 - gds4) Zd)

For k = 1 and no body terms this is the SSF result 1/Rx = gm2 + gm4 (1 + gm12 Zd) + the output
conductances at x. At 1 MHz, s Cd is of the order of gds4 + gds7, so Zd is complex; |Rx| is taken.

alpha (design review DR12): the share of the x current that reaches the feedback device,
I31 / Ix = (k gm12 g4 Zd + gcas) Rx, times the copy gain along the port's path into z
(gm20 / gm19 for xp; gm24 / gm12 times gm18 / gm21 for xn).

## Ry (equation (2))

y drives the N diode M1 (source and bulk at y) into node a, which M9 loads with Ya = gds9 + s Ca,
and the P diode M3 into node b, loaded by M6 with Yb = gds6 + s Cb. At a,
(gm1 + gds1)(va - vy) = -Ya va, so the current from y is vy (gm1 + gds1) Ya / (gm1 + gds1 + Ya);
b is the same, and

    Ry = (1/(gm1 + gds1) + 1/Ya) || (1/(gm3 + gds3) + 1/Yb)

which is the paper's (1/gm1 + ro9) || (1/gm3 + ro6) with the capacitance of a and b added. Ca and Cb
count only what ties a or b to AC ground (M9's or M6's drain, the followers' gate-drain
capacitance); the followers' gate-source capacitance is bootstrapped, since x follows y. The drain
junctions of the followers in the y n-well (M4, M15) add s Cy in parallel.

## Rz (equation (5), with the 1.8 V port's cascodes)

Every device whose drain is at z counts with its output conductance, a cascoded one as
gcas = gds_up gds_lo / (gm_up + gmb_up + gds_up + gds_lo): M33 over M20 (N copy) and M27 over M18
(wide-swing P copy; M27's bulk is at vdd, so gmb27 counts):

    Rz = 1 / (gcas(M33, M20) + gcas(M27, M18) + s Cz)

## Current bandwidth bw_p, bw_n (the itransfer bench)

The itransfer bench drives one x port with a unit current, loads each x port by 10 kohm and z by
1 kohm, and reads the -3 dB frequency of |Iz/Ix| against its 1 MHz value, both currents taken at
the terminals. Since Ix is the terminal's own current, the 10 kohm load does not enter the ratio.

The dominant pole sits at the follower drain d. With Zd = 1 / (gds4 + gds7 + s Cd) and the Rx
expression above, the copy's current is gm_copy vd = gm_copy g4 Zd Rx Ix, so

    Iz/Ix = gm_copy g4 / (G (gds4 + gds7 + s Cd) + g4 (k gm12 - gds4))

with G = g0 + g4 and g0 = gm2 + gmb2 + gds2 + gds10 + gcas, the conductances at x outside the
follower. The pole lies at

    f_d = (G (gds4 + gds7) + g4 (k gm12 - gds4)) / (2 pi G Cd)

which for g4 >> g0 and k = 1 is gm12 / (2 pi Cd): the feedback device's transconductance over the
capacitance at d. Cd holds the gates of the feedback device and its z copy (M12 and M24, or M19
and M20), the drains of the follower and its sink, and the lead network, M38 (M39) behind R38
(R39). `tubas.model.drain_pole` gives f_d; tests/test_model.py checks it against a hand figure.

This one pole does not give bw to within the check's limit, for three reasons:

- The lead network is C_lead behind R_lead, an admittance s C_lead / (1 + s R_lead C_lead). Its
  corner, near 90 MHz at R38 = 2.95 kohm (tt) and 0.57 pF, lies below the bandwidth, so above it
  the lead acts as a resistor on d and not as a capacitor.
- Rx rises with frequency as the loop gain falls (an inductive input), and the capacitance at x
  resonates with it: at tt 1.8 V ngspice reads |Vx/Ix| of 2.5 kohm at 300 MHz against 47 ohm at
  1 MHz, and |Iz/Ix| peaks above 1 before it falls.
- The gate lines b (the followers' gates) and vcn (the N cascodes' gates, from the narrow diode
  M34) are not AC ground at a few hundred MHz: at 300 MHz b moves by a fifth and vcn by half of
  the x voltage. A saturated follower's drain charge follows its gate (BSIM4's cdg), so b moving
  puts current into d.

The xn path adds the P mirror: the copy M24's current through its cascode M26 enters the gate
node m of M21 and M18, loaded by M21's gm through M28 and by the two gates, a pole near
gm21 / (2 pi Cm).

So tubas.model evaluates bw from the small-signal network of the whole conveyor: every device
as gm, gmb and gds from drain to source with its full charge matrix (BSIM4's intrinsic
transcapacitances cgg, cgd, cgs, cdg, cdd, cds, csg, csd, css, with the overlaps and the drain
and source junctions), the lead resistors between their nodes, y, vdd and vss at AC ground and
the bench's loads. The nodal equations are solved at each frequency of the bench's grid (40 a
decade from 1 MHz) and the first fall 3 dB below the 1 MHz value is found by bisection within the
step, as the bench's `meas` finds it. With two-terminal capacitors in place of the charge matrix
(cgg - cgd from gate to source) the same network gave 0.38 to 0.51 of ngspice's bw; with cgs and
cgb split but no transcapacitances, 0.36 to 0.52. The lead resistor's value at the corner comes
from one ngspice run of a lone copy with 1 uA through it (its head and body resistances and
temperature coefficients are the kit's).

Nomenclature in the tables: the gm/ID tables hold the charge matrix per um as q_cgg and so on,
besides cggw, cgdw, cgsw, cddw and csbw.

## The two sources of the small-signal parameters

- (a) tables: the gm/ID tables of `make gmid` (tubas/gmid.py: per um of a 5 um finger, L from 0.15
  um (pfet_01v8_lvt 0.35 um) to 2 um, 14 Vds steps, Vsb 0 and 0.9 V, linear between grid points)
  at each device's ID/W, Vds and Vsb. A device longer than 2 um is read as the 2 um device of the
  same W/L: gds times 2 um / L, gate capacitance times (L / 2 um)^2, drain capacitance times L / 2 um.
- (b) ngspice: @m[gm], [gds], [gmbs] and the capacitances of each device (cgg, cgd, cdd and the
  charge matrix, plus the overlaps cgso, cgdo, cgbo and the junctions capbd, capbs, which
  ngspice's intrinsic capacitances leave out).

Both take the DC solution of the netlist in the benches' conditions (y at vcm, x by 10 kohm and z
by 1 kohm to vcm) from one ngspice `op` run.

## Agreement with ngspice

Run: `make check-model` (tubas/check_model.py) at commit 9e94a9b on build/netlist/dccii.spice
rendered from design/dccii.toml (unchanged since commit be33f9a); the xport, yport, zport and
itransfer benches under the corner header, each in its own folder, against the equations; limit
35 %. rxp and rxn agree to 0.01 ohm. The whole check took 5.2 s with cores 2 to 7 free.

| point | figure | ngspice | eq. (a) tables | error | eq. (b) ngspice op | error |
|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | rxp, rxn (ohm) | 47.46 | 47.34 | -0.2 % | 46.96 | -1.0 % |
| tt 27 C 1.8 V | ry (kohm) | 540.5 | 557.1 | +3.1 % | 567.9 | +5.1 % |
| tt 27 C 1.8 V | rz (kohm) | 2458 | 2456 | -0.1 % | 2548 | +3.7 % |
| tt 27 C 1.8 V | bw_p (MHz) | 542.3 | 519.6 | -4.2 % | 543 | +0.1 % |
| tt 27 C 1.8 V | bw_n (MHz) | 510 | 490.9 | -3.8 % | 511.1 | +0.2 % |
| ss -40 C 1.62 V | rxp, rxn (ohm) | 66.88 | 65.27 | -2.4 % | 66.18 | -1.1 % |
| ss -40 C 1.62 V | ry (kohm) | 245.8 | 204 | -17.0 % | 248.1 | +0.9 % |
| ss -40 C 1.62 V | rz (kohm) | 2604 | 2575 | -1.1 % | 2704 | +3.8 % |
| ss -40 C 1.62 V | bw_p (MHz) | 417.4 | 394.7 | -5.4 % | 418.3 | +0.2 % |
| ss -40 C 1.62 V | bw_n (MHz) | 306.4 | 294.5 | -3.9 % | 308.6 | +0.7 % |
| ff 125 C 1.98 V | rxp, rxn (ohm) | 37.04 | 37.43 | +1.1 % | 36.7 | -0.9 % |
| ff 125 C 1.98 V | ry (kohm) | 571.4 | 632.2 | +10.6 % | 606.9 | +6.2 % |
| ff 125 C 1.98 V | rz (kohm) | 1907 | 1832 | -3.9 % | 1959 | +2.7 % |
| ff 125 C 1.98 V | bw_p (MHz) | 612.5 | 604.9 | -1.2 % | 613.1 | +0.1 % |
| ff 125 C 1.98 V | bw_n (MHz) | 618.4 | 614.9 | -0.6 % | 619.5 | +0.2 % |

The largest error is Ry from the tables at ss -40 C (-17.0 %): M9 and M6 sit near the edge of
saturation there, where gds changes fastest between the tables' Vds steps; the four times wider
loop diode M3 (docs/design.md, section 10) moved that error from -10.7 % at commit 927acb4. The
largest bw error, -5.4 % (bw_p from the tables at ss -40 C), is within the tables' linear steps.

## Starting sizes

`tubas size --start` (tubas/size.py) evaluates the same equations from the tables with a hand
estimate of the DC point in place of ngspice's: branch currents from ibias through the design's
mirrors (each copy read at its reference's Vgs and its own Vds), node voltages from the tables'
Vgs. docs/sizing.md, section "The start", gives its judgement and how it compares with ngspice.
