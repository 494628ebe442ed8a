# All-pass filter (cell `apf`)

The DCCII paper's first-order voltage-mode all-pass filter, around one conveyor. Its figure did
not survive the paper's text extraction; the text fixes a high input impedance (the input at y), a
grounded capacitor, R2 = R3 = 2 R1 and fp = 1 / (2 pi R C). docs/design.md, section 11, derives
the circuit again from the conveyor's port relations and states the limit of its gain row.

## The cell

| port | what | DC level |
|---|---|---|
| in | the input, at y (high impedance) | signal ground 0.9 V, driven |
| out | the output, at z, loaded inside by R3 only; output impedance R3 in parallel with Rz, about 40 kohm; the figures hold with no load beyond R3, so a following stage needs a buffer | 0.9 V nominal; mismatch moves it by R3 times z's DC offset current |
| vcm | signal ground: R2, R3 and the MiM's met3 plate return here | 0.9 V |
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |

| device | what | size (design/apf.toml) |
|---|---|---|
| X1 | dccii | design/dccii.toml |
| R1 | res_xhigh_po, xp to c | w = 1.41 um, l = 13.5 um |
| R2A, R2B | R2 = 2 R1, xn to vcm, two R1 units in series | as R1 |
| R3A, R3B | R3 = 2 R1, z to vcm, two R1 units in series | as R1 |
| C1 | cap_mim_m3_1, top plate at c | four 31.5 um x 31.5 um |

R1 is sized from the kit model, not from the sheet value: at w = 1.41 um, 13.5 um of body reads
19.98 kohm at tt, head resistance included (one ngspice operating point of the lone unit under
the tt header of tubas/header.py). Because every resistor is a whole number of R1 units, R2 and
R3 track R1 over process and temperature. The MiM's met3 plate goes to vcm so that the signal
node c carries the top plate, which has the smaller parasitic.

## Prediction (design review DR7)

At each point the apf bench (benches/apf.sp) runs, in one deck:
- the filter, 10 Hz to 1 GHz at 50 points a decade, the input at y with 1 V ac;
- one R1 unit and C1 on their own (templates/apf_lone.spice.j2, sized from the same design file),
  each at 1 MHz with its terminals at vcm, which give R1 and C1 at that corner;
- a second conveyor in the xport and itransfer set-up, which gives its port figures at 1 MHz as
  complex numbers: Zxp and Zxn, alpha_p and alpha_n into 1 kohm, beta_p and beta_n with each x
  port on 10 kohm, and the z port's admittance Yz; for the Verilog-A model (docs/va.md) it also
  prints y's admittance, each x port's offset from y and the DC current into z.

tubas/apf.py puts these into the derivation above. Each x port is a source beta Vin behind Zx, so
Ixp = -beta_p Vin / (R1 + Zxp + 1/(s C1)) and Ixn = -beta_n Vin / (2 R1 + Zxn), and
Vout = -(alpha_p Ixp - alpha_n Ixn) (R3 || 1/Yz). beta and alpha are first freed of the bench loads
they were taken with; Zx is carried over frequency as a resistance and an inductance, Yz as a
conductance and a capacitance, and each alpha and beta as one far pole that gives its phase lag at
1 MHz. The predicted fp is where this response's phase has moved 90 deg. With an ideal conveyor
it reduces to

    fp = 1 / (2 pi C1 sqrt(R1' (R2' - R1'))),   R1' = R1 + Rxp,  R2' = 2 R1 + Rxn

The first form of the prediction kept only Rx (the row's minimum). On the schematic it read fp 0.8
to 3.8 % above ngspice, always on the same side (`make check-apf` at commit ef4da74, and the same
run at the 40 crossing points). The cause was the phase lag of alpha and beta at 1 MHz: at tt
alpha_p lags by 0.49 deg, alpha_n by 0.62 deg and beta by 0.21 deg (the bench's second conveyor,
`signoff sim signoff/dccii.toml apf --schematic --corner tt`), and a common lag of theta lowers the
90 deg point by about theta in radians as a share of fp. The alpha ratio and the z pole of Cz
against R3 are small beside it (alpha_p / alpha_n 1.005, Cz 12.8 fF in the same run).

The simulated fp is the first frequency where the unwrapped phase has moved 90 deg from its value
at 10 Hz (0.001 deg from DC), interpolated in log f. The rows read:
- apf_fp_error, |fp predicted - fp simulated| / fp simulated;
- apf_phase_error, the predicted absolute phase at the predicted fp against the simulated phase
  there;
- apf_gain (own), the greatest |20 log10 |H|| from 10 kHz to 10 MHz.

A sweep with no 90 deg point prints the comparison's words and no fp_error, which signoff counts
as a miss. The prediction assumes R2 = R3 = 2 R1 from the design, never from the netlist, so a
filter drawn otherwise is a miss. The same function, compare(), serves the bench's post script
under signoff and `make check-apf`, which runs the bench on the schematic at every corner of the
sign-off configuration and fails a point past 5 %, 5 deg or 1 dB.

The bench skips gmin stepping. With KLU in the spice options, gmin stepping landed the filter on
false operating points at two crossing points (sf -40 C low passives 1.98 V and sf 125 C low
passives 1.62 V), node c at -2.4e9 V and a gain 35 to 70 dB off. res_xhigh_po's body resistance
carries a voltage coefficient that turns it negative past about 90 V across the body, so the kit
model has such solutions; the default solver and KLU without gmin stepping both find the true
point, and the other 38 points read the same to the table's last digit.

Source stepping has a false point of its own. With the P mirror M21, M18 at four fingers it
settles the schematic filter at fs -40 C high passives 1.62 V with R2's middle node at -2.37e9 V,
under KLU and the default solver alike (Topology study and design, section 13.5). There 7 mA
leave the filter through vcm and the input, against nanoamperes at the true point, so the bench
now runs an operating point first, and where more than 100 uA leave through vcm and y it finds
the point again with dynamic gmin stepping, which the sweeps then keep. `python -m tubas.apf check
--crossings` with the four-finger P mirror passes at all 40 points, and falls back at that one
point only. A false point that stays fails the filter's rows (40 dB off at that point), and a
reference left in its zero state fails ref_apf.

Checks of the prediction itself (tests/test_apf.py):
- the closed form against the hand calculation, 993,229 Hz for R1 = 20 kohm, C1 = 8 pF,
  Rxp = 50 ohm, Rxn = 60 ohm; a common far-pole lag on alpha lowers fp by fp over the pole;
- the bench on the ideal conveyor of tests/cases with ideal parts, as a second simulation: its
  alpha and beta (0.99 and 0.99 at xp, 0.98 and 0.985 at xn) put fp at 978.3 kHz by hand, and both
  the prediction and ngspice land within 1 % of it; the gain lies within 0.01 dB of the hand value
  with its 100 kohm Rz beside R3;
- fp error, phase error and gain just inside and just past their limits; a low-pass (R2 = R1) with
  no 90 deg point; the filter of the wrong sign; worst point in both orders; a missing, garbled or
  short sweep, a run without its parts, a crashed run and the kit nokit, all of which fail.

## Results on the schematic

`make check-apf` at commit afe1aca (the sign-off configuration's ten corners, each at its own
supply):

| point | fp predicted MHz | fp simulated MHz | fp error % | phase error deg | gain deviation dB |
|---|---|---|---|---|---|
| tt 1.8 V | 0.9747 | 0.9735 | 0.12 | 0.07 | 0.420 |
| ss_cold 1.62 V | 0.7488 | 0.7465 | 0.31 | 0.18 | 0.577 |
| ff_hot 1.98 V | 1.3018 | 1.3011 | 0.06 | 0.03 | 0.379 |
| sf_cold_low 1.62 V | 1.2756 | 1.2722 | 0.26 | 0.15 | 0.622 |
| sf_cold_high 1.62 V | 0.7469 | 0.7443 | 0.36 | 0.21 | 0.621 |
| fs_cold_high 1.62 V | 0.7526 | 0.7512 | 0.19 | 0.11 | 0.501 |
| tt_cold_high 1.62 V | 0.7504 | 0.7485 | 0.25 | 0.15 | 0.529 |
| fs_hot_low 1.98 V | 1.3013 | 1.3004 | 0.06 | 0.04 | 0.447 |
| fs_hot_high 1.98 V | 0.7629 | 0.7624 | 0.07 | 0.04 | 0.463 |
| sf_hot_high 1.98 V | 0.7621 | 0.7616 | 0.06 | 0.04 | 0.421 |

fp follows the passives' side: 0.74 to 0.76 MHz with high passives, 1.27 to 1.30 MHz with low ones.
The prediction stays above ngspice at every point, by 0.36 % at most.

Crossings: `python -m tubas.apf check --crossings` at the same commit ran the bench at the 40
crossing points of the conveyor's screen (every process, -40 and 125 C, both passive sides, both
supply ends). The worst fp error (0.36 %) and phase error (0.21 deg) fall at sf -40 C high passives
1.62 V, the configuration's corner sf_cold_high, and the greatest gain deviation (0.703 dB) at fs
125 C low passives 1.62 V, which the configuration holds as fs_hot_low at 1.98 V only. No crossing
point misses, so no corner is added for the filter.

Above the band the response peaks: the tt sweep of `signoff sim signoff/dccii.toml apf
--schematic --corner tt` at commit afe1aca reads +11.5 dB near 417 MHz. No row reads that far up,
and we have not yet studied its cause; it is named here for users who drive the filter with fast
edges.

## Results after extraction

`signoff run signoff/dccii.toml` whole at commit afe1aca, both cells extracted with wire
resistance, each corner at its own supply:

| point | fp predicted MHz | fp simulated MHz | fp error % | phase error deg | gain deviation dB |
|---|---|---|---|---|---|
| tt 1.8 V | 0.9679 | 0.9602 | 0.80 | 0.46 | 0.431 |
| ss_cold 1.62 V | 0.7437 | 0.7370 | 0.91 | 0.53 | 0.509 |
| ff_hot 1.98 V | 1.2920 | 1.2813 | 0.83 | 0.48 | 0.417 |
| sf_cold_low 1.62 V | 1.2645 | 1.2506 | 1.11 | 0.65 | 0.548 |
| sf_cold_high 1.62 V | 0.7421 | 0.7349 | 0.98 | 0.57 | 0.554 |
| fs_cold_high 1.62 V | 0.7476 | 0.7416 | 0.80 | 0.47 | 0.474 |
| tt_cold_high 1.62 V | 0.7455 | 0.7392 | 0.86 | 0.50 | 0.460 |
| fs_hot_low 1.98 V | 1.2905 | 1.2796 | 0.85 | 0.50 | 0.495 |
| fs_hot_high 1.98 V | 0.7586 | 0.7536 | 0.66 | 0.38 | 0.571 |
| sf_hot_high 1.98 V | 0.7583 | 0.7535 | 0.63 | 0.36 | 0.540 |

Both stretch rows are met at every corner: fp error 1.11 % and phase error 0.65 deg at worst, at
sf_cold_low 1.62 V, against 5 % and 5 deg. The own row apf_gain reads 0.571 dB at worst
(fs_hot_high 1.98 V) against 1 dB.

Extraction lowers the simulated fp by 1.1 to 1.7 % from the schematic at the same corner, and the
prediction by 0.5 to 0.9 %, through the bench's extracted second conveyor. The rest is the filter's
own wiring, which the lone parts do not carry: node c alone has 34.7 fF to vcm (0.43 % of C1). So
the error grows from 0.36 % at most on the schematic to 1.11 %, always with the prediction above.

**Fault.** The named fault apf_r2_equals_r1 (tests/faults/apf_r2_equals_r1.patch, R2 drawn as one
R1 unit) is caught at all ten corners in the same run: `make check-apf` on the patched copy reads
the simulated fp at 4.2 to 9.5 MHz against a prediction of 0.75 to 1.30 MHz, an fp error of 81.0
to 88.6 %, a phase error of 43.7 to 44.5 deg and a gain 10.4 to 14.4 dB off, and prints "past the
5 % limit". With R2 = R1 the ideal response is -2 / (1 + s R1 C1), a low-pass: the tt
sweep of the patched filter reads +5.6 dB at 1 kHz and -12.5 dB at 10 MHz, and its phase has moved
90 deg only at 6.7 MHz, through the conveyor's own lag (the tt deck of `signoff sim
signoff/dccii.toml apf --schematic --corner tt` with R2 edited to one unit and rerun with `ngspice -b` outside signoff).

## Layout

tubas/layout/apf.py draws the filter from build/netlist/apf.spice (`make layout`). It runs the
conveyor's own generator on build/netlist/dccii.spice and places the result as the subcell dccii,
so the conveyor inside the filter is the signed-off one. The passives stand left of it in a p+
guard ring of their own, tied to vss: the resistor row at the top and the MiM column under it.

### Resistor row

Every resistor is an R1 unit, drawn upright under urpm. The row holds seven units at 2.65 um
pitch (1.81 um of urpm and 0.84 um of urpm.2 spacing):

| slot | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| unit | dummy | R2A | R3A | R1 | R3B | R2B | dummy |
| top head | vss | xn | out | xp | vcm | vcm | vss |
| bottom head | vss | r2 | r3 | c | r3 | r2 | vss |

R2's units at slots 2 and 6, R3's at 3 and 5 and R1 at 4 share one centroid, so a linear
gradient across the row moves R1, R2 and R3 alike. The dummies have both heads on the ring, and
LVS drops them as shorted. Each unit takes the net toward the conveyor or vcm at its top head,
whichever of its schematic terminals that is (LVS permutes a resistor's ends). The series joints
r2 and r3 run on met1 under the row, the shorter span (r3) nearer it.

### MiM

C1's four units stand one above the other, 0.84 um apart (capm.2a), on one met3 plate at vcm, so
the signal node c carries the top plate as in the schematic. One met4 strap, 1.6 um wide, runs
down the column under R1's bottom head and ties every capm up through the via3 array under it.
The column is 31.78 um wide and 128.8 um tall, which fits within the conveyor's height.

The strap replaced a met4 sheet over the whole capm. Magic's sky130 deck counts met4 over met3 as
wiring capacitance even where the capm lies between them and shields it, so the sheet put a false
load on c. `taskset -c 0,1 signoff sim signoff/dccii.toml apf --corner tt --samples 0` on the
extracted netlists:

| top plate tie | commit | c to vcm wiring | fp simulated MHz | fp error % | phase error deg | gain deviation dB |
|---|---|---|---|---|---|---|
| met4 sheet | 254eec8 | 343.6 fF | 0.9198 | 5.23 | 2.98 | 0.421 |
| met4 strap | d96eac4 | 34.7 fF | 0.9543 | 1.43 | 0.83 | 0.421 |

The prediction reads fp 0.9679 MHz in both: it takes R1 and C1 alone and the conveyor's own port
figures, none of which the filter's wiring touches.

### Wires and pins

| net | metal | route |
|---|---|---|
| xp | met4, 1.6 um | R1's top head over to the conveyor's xp strap |
| xn | met4, 1.6 um | R2A's top head over to the xn strap, above the xp wire |
| c | met4, 1.6 um | R1's bottom head straight down into the MiM strap |
| out | met3, 0.6 um | R3A's top head over to the z trunk, onto it through a via2 |
| vcm | met2, 0.6 um | R3B's and R2B's top heads to a riser inside the ring's right side, down to a via2 tab on the MiM plate |
| vss | met3, 0.6 um | the ring's top side over to the conveyor's vss trunk |
| r2, r3 | met1, 0.5 um | series joints under the row |

The x wires are as wide as the conveyor's x straps. The wires that reach the conveyor are checked
against its metal as they are drawn, and the generator stops on one that comes too near.

The ports are met2 pins at the cell's top edge, 0.4 um tall, where a user's wire lands: vcm at the
top of its riser, the others at the top of the conveyor's trunks, carried up from the conveyor's
own pins. From the cell's left edge:

| port | x (um) |
|---|---|
| in | 35.45 to 35.75 |
| out | 40.15 to 40.45 |
| vcm | 33.315 to 33.915 |
| vdd | 41.55 to 41.85 |
| vss | 42.25 to 42.55 |

The LEF abstract (lef/apf.lef) comes from the same run, with the conveyor's metal flattened under
OBS and only the filter's ports as pins. It is committed and held to the built one by signoff's
rebuilt check, as the conveyor's is.

### Extraction

Magic names each unit sky130_fd_pr__res_xhigh_po_1p41 with l = 13.5 um, the kit's fixed-width
wrapper of res_xhigh_po at w = 1.41 um, and netgen matches it to the schematic's res_xhigh_po at
the same size after signoff merges the series units. The MiM units extract as four
sky130_fd_pr__cap_mim_m3_1 of 31.5 um x 31.5 um. tests/test_layout_apf.py draws each primitive
alone and checks the same names and sizes, and no marker in Magic's full DRC. The filter is
extracted with wire resistance, as the conveyor is (`parasitics = "rc"` on both cells in
signoff/dccii.toml), so that the conveyor inside the filter and the bench's second conveyor, whose
port figures feed the prediction, carry the same wiring.

`taskset -c 0,1 signoff sim signoff/dccii.toml apf --corner tt --samples 0` at commit afe1aca:

| extraction of apf | fp predicted MHz | fp simulated MHz | fp error % | phase error deg | gain deviation dB |
|---|---|---|---|---|---|
| capacitance only (commit d96eac4) | 0.9679 | 0.9543 | 1.43 | 0.83 | 0.421 |
| wire resistance | 0.9679 | 0.9602 | 0.80 | 0.46 | 0.431 |

The deck of that run holds 34,057 resistors over both cells.

### Sign-off

`taskset -c 0,1 signoff run signoff/dccii.toml --only drc,lvs,pex,lef,rebuilt` on the layout of
commit d96eac4:

| check | apf | dccii |
|---|---|---|
| drc (kit's KLayout deck, Magic's full rules) | no violation | no violation |
| lvs | 41 devices and 6 ports match | 35 devices and 7 ports match |
| pex, wiring | 2202 fF | 2031 fF, 17,130 resistors |
| lef | 6 pins, all metal covered | 7 pins, all metal covered |
| rebuilt | lef/apf.lef equal | lef/dccii.lef equal |
| size | 105.11 um x 154.07 um = 16,194 um2 | 69.76 um x 153.64 um = 10,718 um2 |

The passives add 35.35 um of width to the conveyor. Splitting the dccii netlist reader for the
filter's use left the conveyor's drawn shapes and lef/dccii.lef as they were.
