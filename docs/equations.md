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

## The two sources of the small-signal parameters

- (a) tables: the gm/ID tables of `make gmid` (tubas/gmid.py: per um of a 5 um finger, L from 0.15
  um (pfet_01v8_lvt 0.35 um) to 2 um, 14 Vds steps, Vsb 0 and 0.9 V, linear between grid points)
  at each device's ID/W, Vds and Vsb. A device longer than 2 um is read as the 2 um device of the
  same W/L: gds times 2 um / L, gate capacitance times (L / 2 um)^2, drain capacitance times L / 2 um.
- (b) ngspice: @m[gm], [gds], [gmbs] and the capacitances of each device (cgg, cgd, cdd, plus the
  overlaps cgso, cgdo, cgbo and the junction capbd, which ngspice's cgg and cdd leave out).

Both take the DC solution of the netlist in the benches' conditions (y at vcm, x by 10 kohm and z
by 1 kohm to vcm) from one ngspice `op` run.

## Agreement with ngspice

Run: `make check-model` (tubas/check_model.py) on build/netlist/dccii.spice rendered from
design/dccii.toml at commit be33f9a; the xport, yport and zport benches under the corner header,
each in its own folder, against the equations; limit 35 %. rxp and rxn agree to 0.01 ohm.

| point | figure | ngspice AC | eq. (a) tables | error | eq. (b) ngspice op | error |
|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | rxp, rxn (ohm) | 47.46 | 47.34 | -0.2 % | 46.96 | -1.0 % |
| tt 27 C 1.8 V | ry (kohm) | 540.5 | 557.1 | +3.1 % | 567.9 | +5.1 % |
| tt 27 C 1.8 V | rz (kohm) | 2458 | 2456 | -0.1 % | 2548 | +3.7 % |
| ss -40 C 1.62 V | rxp, rxn (ohm) | 66.88 | 65.27 | -2.4 % | 66.18 | -1.1 % |
| ss -40 C 1.62 V | ry (kohm) | 245.8 | 204 | -17.0 % | 248.1 | +0.9 % |
| ss -40 C 1.62 V | rz (kohm) | 2604 | 2575 | -1.1 % | 2704 | +3.8 % |
| ff 125 C 1.98 V | rxp, rxn (ohm) | 37.04 | 37.43 | +1.1 % | 36.7 | -0.9 % |
| ff 125 C 1.98 V | ry (kohm) | 571.4 | 632.2 | +10.6 % | 606.9 | +6.2 % |
| ff 125 C 1.98 V | rz (kohm) | 1907 | 1832 | -3.9 % | 1959 | +2.8 % |

The largest error is Ry from the tables at ss -40 C (-17.0 %): M9 and M6 sit near the edge of
saturation there, where gds changes fastest between the tables' Vds steps; the four times wider
loop diode M3 (docs/design.md, section 10) moved that error from -10.7 % at commit 927acb4.

## Starting sizes

`tubas size --start` (tubas/size.py) uses the same Rx equation from the tables, with a hand
estimate of the x port's DC point (branch currents as the design's multiples of ibias, node
voltages from the tables' Vgs). On the sizes of commit 927acb4 that estimate gave 64.3 ohm at ss -40 C
1.62 V, 60.2 ohm at ff 125 C 1.62 V and 60.2 ohm at ff 125 C 1.98 V, against 65.06, 57.39 and
56.38 ohm from the xport bench (`signoff sim ... xport --schematic` at those points); it has not
been run again on the present sizes.
