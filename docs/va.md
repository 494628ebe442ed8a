# Verilog-A model of the conveyor

va/dccii.va is the hand-over model of the conveyor for a team's system simulations: the non-ideal
hybrid matrix of the DCCII paper (Section II.C), linear about the characterised operating point.
OpenVAF compiles it (`make views` writes build/va/dccii.osdi) and ngspice loads it with
`pre_osdi`. Its parameters at each corner of the sign-off configuration are in va/dccii.lib,
which the tool writes from a whole `signoff run`. `make check-va` holds the model to the
transistors in the all-pass filter and at its ports (design review DR34); `make check-va-table`
holds the committed table to CI's own run (DR35).

## The model

Ports in the symbol's order, `y xp xn z vdd vss`, currents into the terminals, every voltage taken
from vss. With Vy0 = vcm, the signal ground of the characterisation:

| port | model |
|---|---|
| y | Ry in parallel with Cy, Ry about vcm, so that y draws no current at the operating point |
| xp, xn | a source vcm + vos + beta(s) (Vy - vcm) behind Rx in series with Lx |
| z | Iz = alpha_p(s) Ixp - alpha_n(s) Ixn + iz0 + (Vz - vcm)/Rz, with Cz to vss |
| vdd, vss | the quiescent supply current idd |

- beta(s) = beta / (1 + s/(2 pi fb)). The x ports therefore sit at Vy plus the measured offset,
  not at beta times 0.9 V, which would put them about 22 mV under y.
- alpha(s) = alpha / (1 + s/(2 pi fa)) (1 - s da/2) / (1 + s da/2). The pole fa is itransfer's
  -3 dB frequency; the first-order all-pass carries the rest of alpha's lag at 1 MHz, the delay of
  the z copies, without touching its magnitude. One pole placed to give the whole lag would sit
  near 80 MHz and put the model's current bandwidth at a third of the transistors'; one at bw
  alone would leave out about two thirds of the lag, and a lag error of theta moves the filter's
  fp by theta in radians (docs/apf.md, Prediction).
- Zx = Rx + s Lx. The super-source follower's Zx rises with frequency as its loop gain falls; at
  1 MHz its reactance already exceeds its resistance at tt.
- The filtered x currents live on internal nodes at 1 V per uA; at 1 V per A a microampere signal
  would sit near ngspice's voltage tolerance in a transient run.

The model has no supply dependence (PSRR), no swing or class-AB limits, no noise and no mismatch;
each corner's card holds at that corner's own supply only.

## Parameters

| parameter | unit | from |
|---|---|---|
| vcm | V | the bench's signal ground, 0.9 V |
| vos_p, vos_n | V | apf bench, second conveyor: Vx - Vy at the operating point on 10 kohm, carried back to the unloaded source |
| iz0 | A | apf bench: the DC current into z on 1 kohm, less what Rz draws at its offset |
| idd | A | supply row at the corner's own supply |
| ry, cy | ohm, F | apf bench: the y terminal's complex admittance at 1 MHz |
| beta_p, beta_n, fb_p, fb_n | -, Hz | apf bench: complex beta at 1 MHz on 10 kohm, freed of the load through Zx, as a gain and one pole |
| rx_p, rx_n, lx_p, lx_n | ohm, H | apf bench: complex Zx at 1 MHz |
| alpha_p, alpha_n | - | apf bench: complex alpha at 1 MHz into 1 kohm, freed of the load through Yz |
| fa_p, fa_n | Hz | itransfer's bw_p and bw_n at the corner's own supply |
| da_p, da_n | s | the rest of alpha's lag at 1 MHz after the pole |
| rz, cz | ohm, F | apf bench: the z terminal's complex admittance at 1 MHz |

The apf bench (benches/apf.sp) already ran a second conveyor in the xport and itransfer set-up for
the filter's prediction (docs/apf.md); it now also prints the DC offsets, the DC current into z and
y's admittance. Every figure is taken on the extracted conveyor with wire resistance, at each of
the ten corners, each at its own supply.

## The table and its run (design review DR35)

`make va-table` (`python -m tubas.va table`) reads a whole run's folder, build/signoff/dccii:
report.json for signoff's version and verdict (a run with checks left out, or a verdict other than
PASS or OPEN, is refused), spec/values.csv for bw and idd, and the apf bench's log at each corner.
It writes va/dccii.lib: one `.lib` section a corner with the model card at four significant digits
and a `dccii` subcircuit around it. The header names the run's commit and signoff's version, and
the sha256 of the design files the table describes (tubas/va.py, DESIGN_FILES: the sizes, the
templates, the netlist writer, the layout generators of the conveyor and the bias cell, and the
three benches the figures come from).

In `make test`, after `signoff run`, `make check-va-table` computes the table again from CI's run
and fails where the design files' sha256 differs from the header's, or where a figure lies further
from the committed one than 0.1 % of it or one count of its last printed digit, whichever is
greater. Not strict equality, because Magic's resistance extraction is not repeatable shape for
shape: the extracted conveyors of four sign-off runs of one design (clean clones of commits
179ad8b, dc3091a and 1f5a405, and the working tree of 293f3f5) hold 21,502 to 21,507 lines, and
their apf benches' port figures lie up to 1.9e-4 apart (Cz 52.826 against 52.816 fF at
sf_cold_low), enough to carry a rounding of the fourth digit. 0.1 % is five times that. A change
of any design file fails on the sha256 whatever it moves.

The committed table comes from `make signoff` on the tree of commit fccffbf, SIGNOFF PASS.
After any change to a design file, run `make signoff` and `make va-table`, and commit the table
with the change.

## check-va (design review DR34)

Two parts, both in `make test` and both own checks.

**The filter.** One filter deck (tubas/va.py, FILTER_BODY: the apf cell driven at y with 1 V ac,
10 Hz to 1 GHz at 50 points a decade) runs twice at every corner of the configuration on the
schematic, once with the transistors and once with the model, whose parameters are characterised
at that corner from the same schematic (apf, itransfer and supply benches). fp must agree within
1 %, the phase at the transistors' fp within 1 deg, and |H| within 0.2 dB from fp/100 to 10 fp.
Both sides of one corner share the filter's own wiring, which is why the check runs on the
schematic: against the extracted filter a correct model would read 0.6 to 1.1 % off, the share
that docs/apf.md traces to node c's wiring.

**The ports.** The filter cannot see Rx (it moves fp by Rx/(2 R1), about 0.2 %), and an ideal
source drives y. So the model with the committed table's tt card runs the operating point and the
xport, itransfer, vtransfer, yport and zport set-ups at 1 MHz, and each figure must read within
1 % in magnitude and 1 deg in phase of what the card gives (tubas/va.py, port_figures): Vx - Vy
on 10 kohm, Zx, alpha, beta, y's and z's admittance, and idd. A factor of 2 is 100 % and a swapped
sign is 180 deg.

Each deck of the filter is solved without KLU. Under KLU the transistors' filter at fs_cold_high
1.62 V settled with R2's middle at -2.4e9 V, where res_xhigh_po's voltage coefficient turns its
resistance negative, the same false point the apf bench met under gmin stepping (docs/apf.md). A
filter whose output or R2 middle sits more than 0.1 V from signal ground stops the check as a run
that failed, so that such a point is never read as the model's miss.

`make check-va` on the tree of commit 099768e with the table of that tree's run (the P mirror at
four fingers, Topology study and design, section 13.5):

| point | fp transistors MHz | fp model MHz | fp difference % | phase at fp deg | greatest |H| difference dB |
|---|---|---|---|---|---|
| tt 1.8 V | 0.9737 | 0.9740 | 0.028 | 0.016 | 0.1006 |
| ss_cold 1.62 V | 0.7488 | 0.7501 | 0.178 | 0.103 | 0.0776 |
| ff_hot 1.98 V | 1.2989 | 1.2988 | 0.014 | 0.008 | 0.1164 |
| sf_cold_low 1.62 V | 1.2774 | 1.2792 | 0.142 | 0.083 | 0.1750 |
| sf_cold_high 1.62 V | 0.7474 | 0.7491 | 0.225 | 0.130 | 0.0931 |
| fs_cold_high 1.62 V | 0.7505 | 0.7516 | 0.143 | 0.083 | 0.0720 |
| tt_cold_high 1.62 V | 0.7493 | 0.7506 | 0.184 | 0.106 | 0.0736 |
| fs_hot_low 1.98 V | 1.2980 | 1.2977 | 0.019 | 0.011 | 0.1102 |
| fs_hot_high 1.98 V | 0.7615 | 0.7615 | 0.009 | 0.005 | 0.0679 |
| sf_hot_high 1.98 V | 0.7610 | 0.7608 | 0.022 | 0.013 | 0.0804 |

- The worst fp is 0.225 % and the worst phase 0.130 deg, both at sf_cold_high 1.62 V; the worst
  gain 0.175 dB at sf_cold_low 1.62 V, 88 % of its limit, against 0.142 dB with the two-finger P
  mirror (`make check-va` at commit fccffbf). The gain difference grows towards 10 fp (at commit
  fccffbf 0.036 dB at 13 kHz, 0.007 dB at fp and 0.142 dB at 12.6 MHz there), where the current
  through C1 dominates and the model's R + L form of Zx and its single pole on alpha drift from
  the transistors.
- The cold corners read the model's fp 0.14 to 0.23 % high, the hot ones within 0.03 %.
- All 11 port figures at tt read within 0.01 % of the card; the model's Zxp, 31.10 + 34.88j ohm,
  is the extracted conveyor's 31.10 + 34.89j ohm in the sign-off run within the card's four
  digits.

The named fault va_alpha_n_reversed (tests/faults) adds alpha_n's copy to z instead of taking it
away. `make check-va` on a copy with the patch applied missed at all ten corners in fp, phase and
gain (the phase at fp 63.8 to 64.3 deg off), and alpha_n at the ports half a turn off; `make
signoff` on the trees of commits 293f3f5 and fccffbf reports the fault caught.

## Using the model

    .control
    pre_osdi /path/to/build/va/dccii.osdi
    .endc
    .lib /path/to/va/dccii.lib tt
    X1 y xp xn z vdd vss dccii

`pre_osdi` must come before the circuit is read, so it goes in the deck's control block or in
.spiceinit. Each `.lib` section defines the model card dccii_model and the subcircuit dccii; take
one corner a deck.
