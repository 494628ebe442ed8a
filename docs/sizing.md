# Sizing

TUBAS sizes the conveyor in two steps. `tubas size --start` picks a gm/ID and a length for the
z-path mirrors and the cascodes from the gm/ID tables and judges each choice with the equation
model (docs/equations.md) at every corner point (section "The start" below). The study (tubas/study.py, `make size`)
then refines the sizes with Optuna over ngspice. The study never writes design/dccii.toml; it
writes a proposal under build/size/, and `make adopt` turns the proposal into the committed design
and rebuilds the LEF in the same commit (design review DR9).

## The start

`tubas size --start` (tubas/size.py) writes build/size/start.toml, which the study enqueues as
trial 0 merged over the committed design. Following design review DR19 and DR26 and architecture,
section 4, the start is chosen for the binding rows alone, at every point of the sign-off
configuration.

### How it chooses

- Roles: the N mirror (M19, M20, M12, M24), the P mirror of the xn path (M21, M18), the N
  cascodes (M31, M32, M33, M26) and the P cascodes (M28, M27). Each role takes a gm/ID and an L
  from its list (L 0.5, 0.75 and 1 um for the mirrors, 0.5 um for the cascodes), with Vdsat 50 mV
  under the role's headroom at ss -40 C 1.62 V. W keeps the design's 5 um finger; the finger count
  rounds up onto the layout generator's grid inside the study's bounds: 2 to 24 even for the N
  mirror, 2 to 32 even for the P mirror, 1, 2, 4, 6 or 8 for the cascodes.
- No mismatch-area bound: alpha's spread under mismatch is the study's to price (design review
  DR19).
- Kept as designed: the bias devices, whose ratios set every branch current, the translinear
  loop, the followers M4 and M15 (32 fingers), the sinks M7 and M16, the lead networks. The P
  sources M10 and M13 may grow by 2, 4 or 6 fingers when no choice meets the rows; the start
  below needed none.
- Bias: one ngspice `op` a point of the bench model (benches/bias_model.sp) feeding an N diode
  of M5's size, under that corner's header with its passive side; the same run measures a lone
  lead resistor, and the bench model's own supply current counts in idd. ibias reads 3.21 to
  7.50 uA over the 30 points.
- Model: the tables of the point's process and temperature, a hand estimate of the DC point
  (currents from ibias through the mirrors, each copy at its reference's Vgs and its own Vds; the
  xn copy branch and the P output side solved for their node voltages), then the equations for
  Rx and the network for bw (docs/equations.md). idd is the static current of the branches from
  vdd plus the bench model's.
- Judgement: rxp, rxn, bw_p, bw_n and idd at every point where the row applies, with the guard
  bands and required margins of design/dccii.toml [study] applied as the study applies them
  (tubas.study.violation). bw_n must show 243 MHz on the schematic (guard 0.4111), bw_p 277 MHz
  (0.361), rxp 95.9 ohm (1.0432), idd 380 uA. alpha_p and alpha_n are printed and not judged
  (below). A candidate is judged first at the five points where the rows were worst on ngspice
  (sf_cold_high, ss_cold, fs_cold_high and sf_cold_low at 1.62 V, fs_hot_low at 1.98 V) and at
  the other 25 only if it holds there. The candidates run lowest gm/ID and shortest L first, the
  cascodes varying fastest, and the first that meets every judged row is the start.

### The start and its model figures

`.venv/bin/python -m tubas.size --start` at commit ba8eb7e judged 219 candidates in 152 s (one
core, cores 2 to 7 free) and wrote:

| group | committed | start |
|---|---|---|
| N mirror M19, M20, M12, M24 | 4 x 5 um, L 0.5 um | 4 x 5 um, L 0.5 um (gm/ID 20) |
| P mirror M21, M18 | 4 x 5 um, L 0.5 um | 4 x 5 um, L 0.5 um (gm/ID 12) |
| N cascodes M31, M32, M33, M26 | 4 x 5 um | 2 x 5 um (gm/ID 18) |
| P cascodes M28, M27 | 4 x 5 um | 4 x 5 um (gm/ID 12) |
| P sources M10, M13 | 20 | 20 |

The first choices that meet every judged row lie next to the hand-sized design: a smaller gm/ID
for the N mirror means fewer fingers and less gm12, and Rx or bw fails in the model.

The model's worst point of each row (violation after the guard band and margin, 0 or less met):

| row | model's worst | at | violation |
|---|---|---|---|
| rxp | 65.62 ohm | fs_cold_high 1.62 V | -0.315 |
| rxn | 65.63 ohm | fs_cold_high 1.62 V | -0.344 |
| bw_p | 394.5 MHz | ss_cold 1.62 V | -0.424 |
| bw_n | 245.2 MHz | sf_cold_high 1.62 V | -0.008 |
| idd | 344.7 uA | fs_hot_low 1.98 V | -0.088 |
| alpha_p (not judged) | 0.9977 | fs_hot_high 1.98 V | -0.425 |
| alpha_n (not judged) | 1.012 | sf_cold_low 1.98 V | -0.006 |

### The start on ngspice

Method: a scratch clone under /tmp at the named commit (`git clone /work/start /tmp/startrows_X`,
`make venv`, `make gmid`, `make netlist`, `.venv/bin/python -m tubas.size --start`); the start
merged over the committed design (tubas.study.start_design) written as the clone's
design/dccii.toml, never committed; then `make netlist` and the loop of `make schematic-rows`,
`signoff sim signoff/dccii.toml BENCH --schematic --samples 0 -j 4` for each of its seven benches
(run under `taskset -c 2-7`, four ngspice runs at once) and tubas.rowcheck. The miss is the
schematic value's distance past its limit as a share of the limit (of the window for alpha and
beta), negative inside; the guarded figure is tubas.study.violation with the guard bands and
required margins of the committed design/dccii.toml. Values are in the rows' units (ohm, MHz,
uA, dB, mV, uA as in docs/rows.md). After: the start of commit ba8eb7e, each row's worst point
over the 30 points (clone /tmp/startrows_after4, 4 min 42 s from `make venv` to tubas.rowcheck):

| row | worst on the schematic | at | miss | guarded violation | at |
|---|---|---|---|---|---|
| rxp | 67.75 | ss_cold 1.62 V | -0.322 | -0.293 | ss_cold 1.62 V |
| rxn | 67.76 | ss_cold 1.62 V | -0.322 | -0.322 | ss_cold 1.62 V |
| alpha_p | 0.9973 | fs_hot_high 1.98 V | -0.454 | -0.432 | fs_hot_high 1.98 V |
| alpha_n | 0.978 | sf_cold_high 1.62 V | -0.159 | -0.159 | sf_cold_high 1.62 V |
| beta_p | 0.9644 | sf_cold_low 1.62 V | -0.205 | -0.201 | sf_cold_low 1.62 V |
| beta_n | 0.9644 | sf_cold_low 1.62 V | -0.205 | -0.205 | sf_cold_low 1.62 V |
| bw_p | 412.8 | ss_cold 1.62 V | -3.128 | -0.490 | ss_cold 1.62 V |
| bw_n | 157.4 | sf_cold_high 1.62 V | -0.574 | +0.353 | sf_cold_high 1.62 V |
| idd | 340.2 | fs_hot_low 1.98 V | -0.149 | -0.099 | fs_hot_low 1.98 V |
| psrr_p | 58.74 | fs_cold_high 1.98 V | -0.468 | -0.468 | fs_cold_high 1.98 V |
| psrr_n | 58.74 | fs_cold_high 1.98 V | -0.468 | -0.468 | fs_cold_high 1.98 V |
| startup | 1 | tt 1.98 V | -0.053 | -0.053 | tt 1.98 V |
| damp_p | 0.02036 | fs_hot_low 1.62 V | -0.898 | -0.852 | fs_hot_low 1.62 V |
| damp_n | 0.0211 | fs_hot_low 1.62 V | -0.895 | -0.858 | fs_hot_low 1.62 V |
| ring_p | 0.0015 | sf_cold_high 1.62 V | -0.998 | -0.998 | sf_cold_high 1.62 V |
| ring_n | 0.0017 | sf_cold_high 1.62 V | -0.998 | -0.998 | sf_cold_high 1.62 V |
| iy_ramp | 9.717 | fs_hot_low 1.62 V | -0.903 | -0.903 | fs_hot_low 1.62 V |

Before: the start of commit e459562, bound by mismatch area (N mirror L 8 and 10 um, P mirror L
6 um), at the same 30 points by the same method:

| row | worst on the schematic | at | miss | guarded violation | at |
|---|---|---|---|---|---|
| rxp | 1678 | sf_cold_high 1.62 V | +15.781 | +16.506 | sf_cold_high 1.62 V |
| rxn | 2427 | sf_cold_high 1.62 V | +23.272 | +23.272 | sf_cold_high 1.62 V |
| alpha_p | 0.9237 | sf_cold_high 1.62 V | +0.925 | +0.925 | sf_cold_high 1.62 V |
| alpha_n | 0.5491 | sf_cold_high 1.62 V | +8.419 | +8.419 | sf_cold_high 1.62 V |
| beta_p | 0.8911 | sf_cold_high 1.62 V | +0.841 | +0.845 | sf_cold_high 1.62 V |
| beta_n | 0.8425 | sf_cold_high 1.62 V | +1.536 | +1.536 | sf_cold_high 1.62 V |
| bw_p | 4.836 | sf_cold_high 1.62 V | +0.952 | +0.983 | sf_cold_high 1.62 V |
| bw_n | 2.159 | sf_cold_high 1.62 V | +0.978 | +0.991 | sf_cold_high 1.62 V |
| idd | 153.8 | fs_hot_low 1.98 V | -0.615 | -0.565 | fs_hot_low 1.98 V |
| psrr_p | 54.92 | fs_cold_high 1.98 V | -0.373 | -0.373 | fs_cold_high 1.98 V |
| psrr_n | 55.73 | fs_cold_high 1.98 V | -0.393 | -0.393 | fs_cold_high 1.98 V |
| startup | 1 | fs_hot_low 1.62 V | -0.053 | -0.053 | fs_hot_low 1.62 V |
| damp_p | 0 | tt 1.62 V | -1.000 | -0.954 | tt 1.62 V |
| damp_n | 0 | tt 1.62 V | -1.000 | -0.964 | tt 1.62 V |
| ring_p | 5.647 | sf_cold_high 1.62 V | +4.647 | +4.647 | sf_cold_high 1.62 V |
| ring_n | 6.351 | sf_cold_high 1.62 V | +5.351 | +5.351 | sf_cold_high 1.62 V |
| iy_ramp | 5.872 | fs_cold_high 1.62 V | -0.941 | -0.941 | fs_cold_high 1.62 V |

- Before, 10 rows miss on ngspice, worst rxn at 2,427 ohm (past its limit by 23.3 times the limit) at
  sf_cold_high 1.62 V; bw_n reads 2.2 MHz there.
- After, every row holds its limit on the schematic, the least margin startup's 5.3 % (at tt
  1.98 V; the row reads 1 at every point). After the guard bands and margins one row misses:
  bw_n at sf_cold_high 1.62 V, 157.4 MHz on the schematic against the 243 MHz it needs (guarded
  violation +0.353). The model put bw_n at 245.2 MHz there, 56 % high; the start is not yet fit
  to enqueue.
- The miss comes from the N cascodes: the start halves them to 2 fingers (gm/ID 18), and the
  committed design, which differs only there, reads 290.9 MHz at the same point (docs/rows.md).

### Where the model misses, and what is left

- bw: the network from ngspice's own operating point is within 2.1 % of the bench at the three
  points of check-model, also on the sizes of the start of commit 053ee5d (below); from the
  tables the error grows where a P mirror sits at the edge of saturation at 1.62 V and -40 C
  (Vsd 0.19 to 0.21 V): +18.9 % on bw_n at ss_cold for that start, and the hand DC estimate
  adds more. The tables step Vds by 50 mV there and hold Vsb at 0 and 0.9 V only, which the
  cascodes' and the P mirror's body bias (0.2 V) sit between.
- alpha: with the tables and the hand DC estimate the model reads alpha_n 1.5 to 2 % above
  ngspice at -40 C; from ngspice's operating point the same network gives 0.98213 against the
  bench's 0.98213 at ss_cold. The error is the DC estimate of the xn path's copies near the
  triode edge (M24, M18), so alpha is not judged yet.
- The committed sizes, judged by the same code (tables and hand DC estimate), read bw_n 302.9 MHz
  at sf_cold_high 1.62 V against ngspice's 290.9 (+4 %), rxn 64.1 against 66.89 ohm at ss_cold
  1.62 V, idd 344.7 against 340.2 uA at fs_hot_low 1.98 V (`/tmp` script on the committed
  netlist at commit ba8eb7e, not kept). The error that lets the start through is therefore the
  change of the N cascodes, which the model does not follow at sf -40 C.
- At sf_cold_high 1.62 V on the start's netlist (one itransfer run and one `op` under that
  corner's header, a script under /tmp at commit 28689e1, not kept): ngspice's bench reads bw_n
  157.4 MHz, the network from ngspice's own operating point 160.7 MHz (+2.1 %), the network from
  the tables at ngspice's operating point 206.1 MHz (+31 %), the start's judgement 245.2 MHz. On
  the committed netlist the same three read 290.9, 294.0 and 282.5 MHz. So the tables carry most
  of the error: with 2 fingers the cascodes' sources sit 0.15 V above their bulk and the xn copy
  M24 at Vds 0.15 V, between the tables' Vsb points (0 and 0.9 V, linear between them) and at
  their finest Vds step. More Vsb points in the tables are the next step; they add to the 35 s
  that check-model's tables take on two cores.
- Three earlier starts show what the judgement needs. Commit 079929d (cascodes of one gm/ID only)
  found no choice at 20 source fingers, took 22, and missed alpha_n on ngspice (0.9612 at
  sf_cold_high 1.62 V, miss 0.175 of the window) with idd at 373 uA. Commit 053ee5d judged alpha
  and took a P mirror of 6 fingers at gm/ID 16 to bring the model's alpha_n under its limit; on
  ngspice its bw_n fell to 150.4 MHz at sf_cold_high 1.62 V (guarded violation +0.382), which the
  model had put at 286.9 MHz. Commit cf894c1 chose the sizes of the start above with a model that
  read the feedback current 7 % high at -40 C (it left out the current that the x loads take
  at the x ports' few mV of offset); commit ba8eb7e corrects that and chooses the same sizes.
- Not built: the one ngspice pass at each row's worst point before the start is enqueued
  (design review DR26, architecture section 4); beta, psrr, startup and the damping rows are not
  modelled.

## The study

Each trial renders the conveyor from a parameter set and runs every bench that a binding row
needs at the corner points of the sign-off configuration (the nine of the specification and the
crossing corners, 30 points for signoff/dccii.toml), one ngspice process and one thread a run, in
its own folder, on the continuous-model header of tubas/header.py. The benches are the decks in
benches/ that signoff runs, so a figure means the same in both places. `--config
signoff/NAME.toml` on `tubas size run` (or `python -m tubas.study run`) takes the rows and
corners of another configuration and its include; a missing or garbled file stops the study with
its path.

Matched devices share a parameter. Branch currents move through the finger counts of the P sources
and N sinks that fix the feedback devices' quiescent current. The layout generator draws a matched
pair in common centroid from one finger or an even count (design review DR25), so the four matched
groups are drawn on that grid: the mirrors' counts in steps of 2, the cascodes' from the list
1, 2, 4, 6, 8 (Optuna holds an index into the list). Every draw can be laid out
(tests/test_study.py draws 200).

| parameter | devices | field | bounds | step |
|---|---|---|---|---|
| n_mirror_w, _l, _m | M19, M20, M12, M24 | w, l, m | 2 to 8 um, 0.5 to 10 um, 2 to 24 | 0.5, 0.25, 2 |
| p_mirror_w, _l, _m | M21, M18 | w, l, m | 2 to 8 um, 0.5 to 8 um, 2 to 32 | 0.5, 0.25, 2 |
| n_cascode_m | M31, M32, M33, M26 | m | 1, 2, 4, 6, 8 | |
| p_cascode_m | M28, M27 | m | 1, 2, 4, 6, 8 | |
| follower_m | M4, M15 | m | 16 to 48 | 2 |
| source_m | M10, M13 | m | 10 to 28 | 1 |
| sink_m | M7, M16 | m | 2 to 6 | 1 |
| lead_m | M38, M39 | m | 1 to 6 | 1 |
| lead_l | R38, R39 | l | 1 to 4 um | 0.25 |

The bounds hold both the gm/ID start and the committed hand-sized design; the translinear loop,
the class-AB partners and the bias devices stay as committed. The gm/ID start is trial 0; the
committed design is enqueued as trial 1 only with `--with-committed`, and never in a benchmark.

Constraints (design review DR16, DR17):

- Every binding row of the configuration and its include, the project's own rows (damp, ring,
  iy_ramp) among them, at every point: 17 rows, 510 constraints for signoff/dccii.toml. A row
  added to the configuration is priced by the next study.
- Each constraint is the row's miss as a share of its limit, or of its window for a two-sided
  row; 0 or less is met. A miss is capped at 100 times the limit, which bounds the summed
  violation of a trial that ran whole (at most 51,000 here). Optuna's TPE sampler ranks infeasible
  trials by the sum of these.
- idd must stay at 380 uA or less, for the real bias cell may draw 5 % more than the bench model.
- The schematic value is moved by the extraction guard band before it is compared. The bands are
  the least and greatest ratio of extracted to schematic value over the 30 points (the damping
  rows, whose values sit near zero, take the greatest difference). They live in design/dccii.toml
  under [study.guard] with the run that gave them (`python -m tubas.study guards`). A band only
  tightens (design review DR24). Extraction halves the bandwidth (bw_n ratio 0.41 to 0.49 with
  wire resistance), so the schematic must show 243 MHz or more.
- A trial in which any run fails, or any figure is missing or unparsed, scores ten times the worst
  violation seen so far (at least 1000) on every constraint, so it never looks nearly feasible.

Feasibility first (design review DR20). Each trial runs first at the seven points of [study]
screen in design/dccii.toml, where the rows were worst (the schematic rows after the guard bands
at commit 47640d6 and the start's rxn miss in the 60-trial study at commit b45c38a):

| point | rows worst there |
|---|---|
| ss_cold vdd=1.62 | rxp, rxn, bw_p, ring_p |
| sf_cold_high vdd=1.62 | bw_n, alpha_n, startup, ring_n |
| sf_cold_low vdd=1.62 | beta_p, beta_n |
| fs_cold_high vdd=1.62 | psrr_p, psrr_n (at 1.98 V within 0.1 dB), the start's rxn |
| fs_hot_low vdd=1.62 | damp_p, damp_n, iy_ramp |
| fs_hot_low vdd=1.98 | idd |
| fs_hot_high vdd=1.98 | alpha_p (high side) |

That is 49 ngspice runs. Only a trial that meets every constraint there runs the other 23 points
(161 runs) and the 16 mismatch samples. A trial screened out is infeasible for certain; each
constraint it never ran (391 of the 510) scores 2 x 100 x 510 / 391, about 261, so that together they pass twice the bound of
a whole trial and the screened trial ranks behind every trial that ran whole, by its screening
miss among its kind, and ahead of a failed trial. The progress line of each trial says whether it
ran whole, was screened out or failed, how many ngspice runs it took and where it was worst.

Before the start is enqueued, `tubas size run` runs it once at the screening points and prints
each row's worst value there (design review DR26).

The one objective is alpha's spread: mean -/+ 3 sigma of alpha_p and alpha_n over 16 mismatch
samples at tt 1.8 V, with the study's own seeds 1001 to 1016 (signoff's samples use seeds 1 to 40
and stay a check). The objective is how far the worse of the two spreads reaches past the window
0.97 to 1.02, as a share of the window; below 0 the spread lies inside.

Trials run in order with a fixed seed, so a seed on one machine gives the same study. The storage
is an SQLite file, build/size/study.db; the README says how several machines share one study.
After the trials, the committed design runs whole once in the study dccii-committed of the same
storage (kept there while its sizes stand), and build/size/proposal.md gives the best trial's rows
at every point and each row's least margin beside the committed design's.

## The 60-trial study at commit b45c38a

`make size SIZE_TRIALS=60` (seed 7, at commit b45c38a) ran 60 trials in 2706 s on 8 cores, 45 s
a trial: 226 ngspice runs each (7 benches at 30 points and 16 samples). Trial 0 is the gm/ID start,
trial 1 the committed hand-sized design; trials 2 to 11 are TPE's random start-up.

- Only trial 1 meets every binding row with the required margins and guard bands. The gm/ID start
  misses Rx by a factor of 11 (rxn 1,101 ohm after the guard at fs -40 C high passives 1.62 V),
  because its mirrors' long channels (L of 8 and 10 um) load dn and dp.
- In the other 58 trials the greatest miss is bw_n after the guard band in 26, rxn in 18,
  alpha_n in 13 and idd in 1: Rx misses where the mirrors grow without more feedback current. Trials that bring alpha's spread inside the window
  (trial 21: N mirror 81 um2, P mirror 99 um2 a device, alpha_p 0.984 to 1.014, alpha_n 0.970 to
  1.007) show 31 MHz of bw_n on the schematic, under 15 MHz after the guard.
- The proposal is therefore the committed design, and `make adopt` wrote it back with the study's
  provenance; lef/dccii.lef did not change. Its least margins on the schematic, after the guard
  bands and as a share of the limit (of the window for alpha and beta), from build/size/proposal.md:

| row | least margin | at |
|---|---|---|
| startup | 5.3 % | sf_cold_high 1.62 V |
| idd (against 380 uA, share of 400 uA) | 9.9 % | fs_hot_low 1.98 V |
| alpha_n | 19.5 % of the window | sf_cold_high 1.62 V |
| beta_p, beta_n | 20.5 % of the window | sf_cold_low 1.62 V |
| rxp, rxn | 28.9 % | ss_cold 1.62 V |
| bw_n | 30.5 % | sf_cold_high 1.62 V |
| alpha_p | 45.3 % of the window | fs_hot_high 1.98 V |
| psrr_p, psrr_n | 46.8 % | fs_cold_high 1.98 V |
| damp_p, damp_n | 86.8 % | fs_hot_low 1.62 V |

Over all 60 trials, alpha_p's sigma follows 0.0538 / A^0.47 with A the N mirror's gate area a
device in um2 (build/size/proposal.md, written by `python -m tubas.study propose` on the
study of `make size`), close to the square-root law; with the other sizes free it
reaches the window's sigma of 0.0083 at 53 um2, where no trial keeps its bandwidth.

## alpha's window under mismatch (design review DR16)

We checked design review DR16's estimate with one sweep: the committed design with both z-path
mirrors' gate area scaled at the same W/L (fingers and length each times the square root of the
scale), every row at every point and alpha over the study's 16 samples
(`python -m tubas.study sweep`, at commit b45c38a, 4 minutes on 8 cores). Schematic values, before
the guard bands:

| scale | N mirror W L (um2) | P mirror W L (um2) | alpha_p spread | alpha_n spread | least bw_p, bw_n (MHz) | greatest idd (uA) | greatest damp |
|---|---|---|---|---|---|---|---|
| 1 | 10 | 10 | 0.925 to 1.098 | 0.901 to 1.088 | 417, 291 | 340 | 0.022 |
| 2 | 22 | 22 | 0.949 to 1.064 | 0.931 to 1.057 | 259, 94 | 340 | 0.032 |
| 4 | 40 | 40 | 0.961 to 1.047 | 0.946 to 1.041 | 139, 64 | 341 | 0.074 |
| 8 | 82 | 82 | 0.973 to 1.031 | 0.961 to 1.026 | 71, 38 | 341 | 0.085 |
| 21 | 202 | 202 | 0.981 to 1.019 | 0.970 to 1.013 | 36, 19 | 341 | 0.049 |

- The window is reached at about 20 times the gate area, as DR16 estimated: the spread narrows
  as one over the square root of the area, so the mirrors dominate alpha's mismatch.
- The bandwidth falls about as fast as the area grows, because the mirrors' gates load the
  feedback nodes dn and dp, whose pole sets bw. DR16 expected bw_n near 63 MHz at that area after
  extraction; the sweep gives 19 MHz on the schematic, about 9 MHz after the guard band. Holding
  223 MHz on the schematic at 20 times the area would need about 12 times the transconductance in
  the feedback devices, far past the 400 uA supply row.
- With the current topology the window and the bandwidth row exclude each other. The study
  (next section) keeps every binding row and so cannot narrow the spread much; alpha_p_mc and
  alpha_n_mc stay missed stretch rows. This sweep and the study are the first recorded attempt
  of the three that a row must have before it can stand as out of reach.

A finding on the way. The kit's FET models take their mismatch from sqrt(l w mult), and the
subcircuit's mult is not ngspice's m, so a schematic device of m fingers drew the mismatch of one
finger. The template now passes mult = m. The extracted netlist has one device a finger and was
never affected. Before the change the 16 samples read alpha_p 0.851 to 1.202 for the committed
design (trial 1 of a first study run at commit 2c5c325); after it 0.925 to 1.098, against 0.895 to
1.102 in signoff's 40 extracted samples (`signoff run` at commit 691ca6a).

## Samplers

`python -m tubas.study benchmark --trials 16 --seeds 1 2 3 --workers 6` (the recipe of `make
size-benchmark` at 16 trials, on 6 cores) ran TPE and Optuna's random sampler from the gm/ID start
alone, 16 trials a study, 3,616 ngspice runs each. It took 80 minutes in two runs. The first, with
the code of commit b45c38a, ran the TPE studies first and was stopped in tpe seed 3 after 14
trials. The second, with the code of commit 9c866e9, marked the trial left running as failed,
filled that study up to 16 trials and ran the random studies, so tpe seed 3's last two trials
come from a sampler started afresh on the same history.

| sampler | seed | ngspice runs to the first design that meets every row | best objective | least summed violation | feasible trials |
|---|---|---|---|---|---|
| tpe | 1 | none | none feasible | 59.181 | 0 of 16 |
| random | 1 | none | none feasible | 70.660 | 0 of 16 |
| tpe | 2 | none | none feasible | 62.788 | 0 of 16 |
| random | 2 | none | none feasible | 62.788 | 0 of 16 |
| tpe | 3 | none | none feasible | 45.422 | 0 of 16 |
| random | 3 | none | none feasible | 45.422 | 0 of 16 |

- No sampler found a design that meets every row within 16 trials, so the ratio of runs to the
  first feasible design is not defined, and there is no best objective to compare.
- TPE draws its start-up trials with the random sampler of the same seed, so at each seed the
  two studies share trials 0 to 9 (the start and 9 random draws) and differ in the last 6. The
  least summed violation differs only where one of those beats the shared ones, at seed 1 (59.2
  for TPE against 70.7).
- The main study needed the committed design enqueued to hold a feasible trial at all. A benchmark
  that can tell the samplers apart needs more trials than TPE's start-up, about 50 a study, which
  is 5 hours of this machine for the six studies. That run is not made yet.
