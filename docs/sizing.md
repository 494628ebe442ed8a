# Sizing

TUBAS sizes the conveyor in two steps. `tubas size --start` picks a gm/ID and a length for the
z-path mirrors and the cascodes from the gm/ID tables and judges each choice with the equation
model (docs/equations.md) at every corner point. The study (`python -m tubas.study`, the modules
of tubas/sizer; `make`, the same as `make size`) then refines the sizes with Optuna over ngspice,
around the start. The study never
writes design/dccii.toml; it writes a proposal under build/size/, and `make adopt` turns the
proposal into the committed design and rebuilds the LEF in the same commit (design review DR9).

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
  (tubas.sizer.constraints.violation). bw_n must show 243 MHz on the schematic (guard 0.4111), bw_p 277 MHz
  (0.361), rxp 95.9 ohm (1.0432), idd 380 uA. alpha_p and alpha_n are printed and not judged
  (below). A candidate is judged first at the five points where the rows were worst on ngspice
  (sf_cold_high, ss_cold, fs_cold_high and sf_cold_low at 1.62 V, fs_hot_low at 1.98 V) and at
  the other 25 only if it holds there. The candidates run lowest gm/ID and shortest L first, the
  cascodes varying fastest, and the first that meets every judged row is the start.

### The start and its model figures

`.venv/bin/python -m tubas.size --start` at commit 04b7cff (8 cores free, 3 min 3 s) judged 220
candidates and wrote:

| group | committed | start |
|---|---|---|
| N mirror M19, M20, M12, M24 | 4 x 5 um, L 0.5 um | 4 x 5 um, L 0.5 um (gm/ID 20) |
| P mirror M21, M18 | 4 x 5 um, L 0.5 um | 4 x 5 um, L 0.5 um (gm/ID 12) |
| N cascodes M31, M32, M33, M26 | 4 x 5 um | 2 x 5 um (gm/ID 18) |
| P cascodes M28, M27 | 4 x 5 um | 8 x 5 um (gm/ID 16) |
| P sources M10, M13 | 20 | 20 |

The first choices that meet every judged row lie next to the hand-sized design: a smaller gm/ID
for the N mirror means fewer fingers and less gm12, and Rx or bw fails in the model. The devices
outside the four groups are the committed design's, so the start is not a design of the sizer's
own from nothing; it is the committed topology's bias plan with the z path chosen by the model.

The model's worst point of each row (violation after the guard band and margin, 0 or less met):

| row | model's worst | at | violation |
|---|---|---|---|
| rxp | 66.38 ohm | fs_cold_high 1.62 V | -0.308 |
| rxn | 66.37 ohm | fs_cold_high 1.62 V | -0.336 |
| bw_p | 386.7 MHz | ss_cold 1.62 V | -0.396 |
| bw_n | 249.2 MHz | sf_cold_high 1.62 V | -0.024 |
| idd | 344.9 uA | fs_hot_low 1.98 V | -0.088 |
| alpha_p (not judged) | 0.9977 | fs_hot_high 1.98 V | -0.424 |
| alpha_n (not judged) | 1.027 | ss_cold 1.98 V | +0.294 |

Before the start is enqueued, the same command runs it once on ngspice at the study's seven
screening points (49 runs, design review DR26) and writes each row's worst value there into
start.toml. Every row holds there but bw_n: 164.9 MHz at sf_cold_high 1.62 V against the 243 MHz
it needs after its guard band (violation +0.322). The start is enqueued all the same; it is a
point to search from.

### The start on ngspice at the 30 points

Method: a scratch clone of commit 04b7cff with the start merged over the committed design
(tubas.study.start_design) written as its design/dccii.toml, never committed; then the loop of
`make schematic-rows`, `signoff sim signoff/dccii.toml BENCH --schematic --samples 0` for each of
its seven benches, and tubas.rowcheck. The miss is the schematic value's distance past its limit
as a share of the limit (of the window for alpha and beta), negative inside; the guarded figure
is tubas.study.violation with the guard bands and required margins of design/dccii.toml.

| row | worst on the schematic | at | miss | guarded violation |
|---|---|---|---|---|
| rxp | 67.75 ohm | ss_cold 1.62 V | -0.322 | -0.293 |
| rxn | 67.76 ohm | ss_cold 1.62 V | -0.322 | -0.322 |
| alpha_p | 0.9974 | fs_hot_high 1.98 V | -0.452 | -0.431 |
| alpha_n | 0.9833 | sf_cold_high 1.62 V | -0.267 | -0.267 |
| beta_p, beta_n | 0.9644 | sf_cold_low 1.62 V | -0.205 | -0.201 |
| bw_p | 413.4 MHz | ss_cold 1.62 V | -3.134 | -0.492 |
| bw_n | 164.9 MHz | sf_cold_high 1.62 V | -0.649 | +0.322 |
| idd | 340.2 uA | fs_hot_low 1.98 V | -0.149 | -0.099 |
| psrr_p, psrr_n | 58.74 dB | fs_cold_high 1.98 V | -0.468 | -0.468 |
| startup | 1 | tt_cold_high 1.62 V | -0.053 | -0.053 |
| damp_p | 0.02035 | fs_hot_low 1.62 V | -0.898 | -0.852 |
| damp_n | 0.02099 | fs_hot_low 1.62 V | -0.895 | -0.859 |
| ring_p, ring_n | 0.0017 mV | sf_cold_high 1.62 V | -0.998 | -0.998 |
| iy_ramp | 9.717 uA | fs_hot_low 1.62 V | -0.903 | -0.903 |

The study's own evaluation of the same netlist at the 30 points gives the same figures to the
printed digits (tubas.study.evaluate, the benches rendered on the study's header).

Before: the start of commit e459562, bound by mismatch area (N mirror L 8 and 10 um, P mirror L
6 um), at the same 30 points by the same method (a scratch clone at e459562):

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


- Before, 10 rows miss on ngspice, worst rxn at 2,427 ohm (past its limit by 23.3 times the limit)
  at sf_cold_high 1.62 V; bw_n reads 2.2 MHz there.
- Now every row holds its limit on the schematic; after the guard bands one row misses, bw_n at
  sf_cold_high 1.62 V (guarded violation +0.322, the greatest normalised miss).
- The miss comes from the N cascodes: the start halves them to 2 fingers, and the committed
  design, which has 4, reads 290.9 MHz at the same point (docs/rows.md).

### Where the model misses

- bw from ngspice's own operating point is within 2.7 % of the bench, at the three points of
  check-model and at sf_cold_high 1.62 V on the start (169.4 against 164.9 MHz). From the
  tables at ngspice's operating point it reads 220.1 MHz there (+33 %), while each device's gm,
  gmb and charge matrix from the tables lie within 4 % of ngspice's and gds within 6 %, the
  bias devices aside (M5, M7, M16 13 % low, M6, M9 and M34 22 to 39 % off). On the committed
  netlist the same reading is 278.2 against 290.9 MHz (-4 %). These figures came from
  tubas.check_model.run_point and tubas.model.from_tables at that corner, called from a shell
  at commit 04b7cff; the calls are not kept as a command. So with 2-finger cascodes bw_n at that corner is sensitive to
  small parameter errors; we have not traced which. The hand DC estimate then adds the rest, to
  249.2 MHz.
- The tables step Vsb at 0 and 0.9 V only. A lookup between them now reads each neighbour at the
  same current density (or gm/ID) and blends the results; blending the curves at one Vgs had read
  a cascode source 0.3 V over its bulk 7 % low in gm and gds (tests/test_gmid.py). More Vsb
  points were tried and dropped: five steps made the locked tables 308 s on four cores.
- alpha: with the tables and the hand DC estimate the model reads alpha_n up to 4 % above
  ngspice at -40 C (1.027 against 0.9833); the error is the DC estimate of the xn path's copies
  near the triode edge (M24, M18), so alpha is not judged.
- beta, psrr, startup and the damping rows are not modelled.

## The study

Each trial renders the conveyor from a parameter set and runs every bench that a binding row
needs at the corner points of the sign-off configuration (the nine of the specification and the
crossing corners, 30 points for signoff/dccii.toml), one ngspice process and one thread a run, in
its own folder, on the continuous-model header of tubas/header.py. The benches are the decks in
benches/ that signoff runs, so a figure means the same in both places. `--config
signoff/NAME.toml` on `tubas size run` (or `python -m tubas.study run`) takes the rows and
corners of another configuration and its include; a missing or garbled file stops the study with
its path.

The parameters are [study.params] of design/dccii.toml, each with its devices, field, bounds,
step and, for a cascode count, its grid; the sizer holds no table of its own. Matched devices
share a parameter. Branch currents move through the finger counts of the P sources and N sinks
that fix the feedback devices' quiescent current. The layout generator draws a matched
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

The bounds hold the gm/ID start, the hand-sized design and the adopted one; the translinear loop,
the class-AB partners and the bias devices stay as committed. A study searches around its start
(architecture, section 4): each parameter from half to twice the start's value on the same step,
a cascode count two places either side in its list, inside the bounds above. The start depends
on the committed design, whose other devices it keeps. For the start of the hand-sized design,
from which the 240-trial study ran, that was N mirror W 2.5 to 8 um, L 0.5 to 1 um, 2 to 8
fingers; P mirror the same; N cascodes 1 to 6, P cascodes 4 to 8; followers 16 to 48; sources
10 to 28; sinks 2 to 6; lead capacitors 2 to 6 fingers and resistors 1 to 4 um. For the start of
the adopted design (written by `tubas size --start` at commit 6eb27d4, its bounds read from
`tubas.study.around` in a shell call at the same commit, not kept as a command) the P mirror
takes 4 to 8 um and 2 to 4 fingers, the N cascodes 1 to 4, the P cascodes 1 to 8, the sources 11
to 28 and the lead resistors 2 to 4 um. `--whole-bounds` searches the whole table, as the benchmark's first run did
(section Samplers). The gm/ID start is trial 0; the committed design is enqueued as trial 1 only
with `--with-committed` (as `make` does), and never in a benchmark.

Constraints (design review DR16, DR17):

- Every binding row of the configuration and its include, the project's own rows (damp, ring,
  iy_ramp, the reference's ref_ rows) among them, at every point: 28 rows, 780 constraints for
  signoff/dccii.toml. A row added to the configuration is priced by the next study.
- The rows over mismatch samples that [study.mismatch] of the design file names, rxp_mc and
  rxn_mc: two constraints more, 782 in all (section Rx under mismatch).
- Each constraint is the row's miss as a share of its limit, or of its window for a two-sided
  row; 0 or less is met. A miss is capped at 100 times the limit, which bounds the summed
  violation of a trial that ran whole (at most 78,200 here). Optuna's TPE sampler ranks infeasible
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

With the reference's rows that is 74 ngspice runs. Only a trial that meets every constraint
there runs the other 23 points (196 runs), the 16 samples of alpha and the 16 of Rx. A trial
screened out is infeasible for certain; each constraint it never ran (589 of the 782) scores
2 x 100 x 782 / 589, about 266, so that together they pass twice the bound of a whole trial and the screened trial ranks behind every trial that ran whole, by its screening
miss among its kind, and ahead of a failed trial. The progress line of each trial says whether it
ran whole, was screened out or failed, how many ngspice runs it took and where it was worst.

Before the start is enqueued, `tubas size run` runs it once at the screening points and prints
each row's worst value there (design review DR26).

Two objectives once the table is met (design review DR21), both minimised:

- alpha's spread: mean -/+ 3 sigma of alpha_p and alpha_n over 16 mismatch samples at tt 1.8 V,
  with the study's own seeds 1001 to 1016 (signoff's samples use seeds 1 to 40 and stay a check).
  The figure is how far the worse of the two spreads reaches past the window 0.97 to 1.02, as a
  share of the window; below 0 the spread lies inside. Bench, figures, window, point and seeds
  are [study.spread] of the design file.
- the greatest supply current over the points, in uA: the greatest value of the row that
  [study.block] greatest names, idd.

A trial that was screened out or failed scores 1000 on both and is infeasible all the same, so
the sampler never learns from its objectives. TPE takes both objectives with the constraints.

The study keeps the Pareto front of the feasible trials: those that no other feasible trial
beats in one objective while matching it in the other. Every design on the front meets idd within
its 380 uA margin already, so the proposal is the front's design of narrowest spread, the lesser
current on a tie (design review DR28). A design of wider spread and less current stays on the
front and in the plot, but is never proposed over it.

Trials run in order with a fixed seed, so a seed on one machine gives the same study. The storage
is an SQLite file, build/size/study.db; the README says how several machines share one study.
`make` enqueues the committed design as trial 1 for comparison; without it in the study, the
committed design runs whole once in the study dccii-committed of the same storage. The study then
writes under build/size/:

- proposal.toml, the proposal as a design file with the study's provenance in its comments;
- proposal.md, the proposal's rows at every point, each row's least margin beside the committed
  design's, the front as a table and the best trials' trade-off;
- proposal.json, both designs' objectives, which adoption reads;
- front.png, the plot of the front with the committed design marked.

`python -m tubas.study propose` writes them again from the storage, and the plot to docs/front.png
by default. A storage that is missing fails with its path, since Optuna would otherwise create an
empty one.

Stretch rows that the committed design meets and that the study does not run are named under
[study] keep in the design file (classab_push_p today). When the proposal is written, each
feasible trial runs them on the schematic at every corner point, and a trial that misses one
leaves the front, so that adoption never loses a stretch row the committed design meets
(section Adoption).

Adoption (design review DR25) is `make adopt`. It refuses first, without a run, when
proposal.json holds no committed design or the committed design dominates the proposal. Then it
clones HEAD into build/size/adopt, writes the proposal there as design/dccii.toml, builds the
netlists, layouts and LEFs (`make netlist layout`, sharing the project's environment), copies the
new LEF over lef/dccii.lef and runs `signoff run signoff/dccii.toml` whole. Only a last line of
SIGNOFF PASS goes on: the seven benches run on the schematic, docs/rows.md is written from both,
and design/dccii.toml, lef/dccii.lef and docs/rows.md are copied back into the project, to be
committed together. Every command's output is kept in build/size/adopt-logs. A proposal that the
layout generator refuses stops at the build and leaves design/dccii.toml as it was
(tests/test_study.py). The clone holds HEAD, so the study's code must be committed before it.

### Rx under mismatch

The conveyor's own stretch rows rxp_mc and rxn_mc (design review DR32) are constraints of the
study like any row's. [study.mismatch] of design/dccii.toml names them and the guard band each
takes; their limit (100 ohm), statistic (3sigma) and corner (ss_cold at its own 1.62 V) come from
signoff/dccii.toml. A trial that runs whole runs the xport bench at ss_cold 1.62 V over the 16
seeds of [study.spread], one run a seed for both rows, and holds mean + 3 sigma, times the
greater of 1 and the band's ratio (1.1246 for rxp, 1.1974 for rxn), to 100 ohm as a share of it.
A screened-out trial leaves them unrun, and a sample that prints no figure fails the trial.
signoff's 40 samples stay the check.

- The committed design reads rxp_mc 92.49 ohm and rxn_mc 94.09 ohm on the schematic over the
  study's 16 samples, past 100 ohm after the bands by 4.0 % and 12.7 % of the limit (trial 0 of
  the baseline study of tests/cases/study_baseline, on the code of commit 0dd90d2).
- Extraction had met rxn_mc narrowly (95.9 ohm over signoff's 40 samples after the larger R1 of
  commit fccffbf); the study holds it behind the band of the nominal row, the only band it has
  for Rx.
- Tests in tests/test_study.py: a mean + 3 sigma just past and just inside 100 ohm after the band,
  the worse of two corners taken in both orders, a missing sample failing the trial, and rows of
  another statistic, a window or an unknown corner refused.

## The sizer's modules

`python -m tubas.study` (tubas/study.py) is the command. The sizer is the package tubas/sizer, a
module a step, and holds no block's constants: the block's table is the [study] part of its
design file.

| module | holds |
|---|---|
| configuration | the configuration's rows, corners and points, and the rows over mismatch samples; read by every module that needs them, tubas/apf.py's corner points among them |
| block | the block's table from its design file: parameters and their grid, the search around the start, screening points, the spread and the row of the second objective, the rows over mismatch samples with their bands, the start merged over the design |
| constraints | violations after the guard bands and required margins, the binding row and point, the scores of screened-out and failed trials, guard bands from an extraction, the spread and the 3sigma statistic |
| evaluation | a trial's ngspice runs: the rows at their points, the spread's samples and the rows over samples |
| search | the Optuna study: the trial function, repeated draws, samplers, storage, starts, named workers and the committed design's own run |
| front | feasibility, the Pareto front, the best trial and the progress line |
| proposal | kept rows, the proposal's design file, tables and plot, and rescoring under the design file's bands |
| adoption | the proposal signed off in a scratch clone and written back |
| benchmark | the samplers' benchmark and the sweep of the matched groups' gate area |

tubas/size.py, the conveyor's gm/ID start, takes its matched groups and finger counts from the
parameters and judges with the binding row of constraints; its table lookup sits in tubas/model.py
beside from_tables. tubas/zpath.py runs its candidates through configuration and evaluation
as the study runs a trial.

A short study of the committed conveyor was written down before the split: six TPE trials at
seed 7, the committed design first, at tt and ss_cold on the xport and supply benches with the
alpha samples (tests/cases/study_baseline, trials.json). On the split code the same study gives
every parameter, objective, constraint, value and spread to its printed digit, the rows over
mismatch samples adding their own
(tests/test_study.py::test_a_short_study_of_the_committed_design_gives_the_baseline_figures).

## A second block: the bias cell

The same modules size the bias cell from its own design file. design/bias.toml holds its [study]
table: four of its rows of signoff/dccii.toml (bias_startup, bias_startup_fast, bias_line and
bias_model_match, stretch rows there), the three points where they were worst after extraction,
and these parameters:

| parameter | devices | field | bounds | step |
|---|---|---|---|---|
| r1_l | R1 | l | 7.0 to 8.6 um | 0.2 |
| source_m | MA, MB, MO | m | 2 to 8 | 2 |
| load_m | M3, M4 | m | 1 to 4 | 1 |

The first objective is the output current's mean -/+ 3 sigma over the 16 seeds at tt 1.8 V
(bias_match's iout_ua) past the window 4.537 to 5.014 uA, 5 % either side of the bench model's
4.775 uA there. We chose that window from design review DR1's 5 %; no row of the specification
sets it. bias_match's model_error is no figure for the spread, for the bench model's own devices
draw mismatch too. The second objective is the greatest line change, bias_line.

`python -m tubas.study run --block bias --from-committed --trials 6 --seed 7 --workers 4` at commit
d9876f6, under `taskset -c 4-7`, took 24 s and 328 ngspice runs and wrote build/size/blocks/bias:

| trial | r1_l (um) | source_m | load_m | ran | iout_ua mean -/+ 3 sigma (uA) | past the window | greatest bias_line (%) | greatest bias_model_match (%) |
|---|---|---|---|---|---|---|---|---|
| 0, the committed cell | 7.8 | 4 | 2 | whole | 4.246 to 5.300 | 0.609 | 0.09148 | 1.508 |
| 1 | 7.0 | 8 | 2 | screened out | | | | 13.75 at sf_cold_high 1.62 V |
| 2 | 8.2 | 8 | 3 | screened out | | | | 7.745 at fs_hot_low 1.98 V |
| 3 | 7.8 | 2 | 2 | whole | 4.228 to 5.293 | 0.648 | 0.1023 | 1.564 |
| 4 | 7.8 | 6 | 4 | whole | 4.218 to 5.219 | 0.668 | 0.1244 | 4.381 |
| 5 | 7.6 | 2 | 2 | whole | 4.343 to 5.427 | 0.866 | 0.1039 | 3.501 |

- Every trial that ran whole meets its four rows; bias_startup_fast holds the least margin in
  each, 4.7 to 5.0 %.
- The front holds the committed cell alone, so the proposal is the committed design and adoption
  would refuse it. Six trials prove the route through the modules, not a size.
- bias_model_match screens R1 out at 7.0 and 8.2 um; at 7.6 um it reads 3.501 %.
- Wider P sources (trial 4) narrow the spread, 1.001 uA wide against 1.054 uA, but lower its
  middle, so it reaches further past the window.
- A two-trial version at tt and ss_cold (tests/cases/bias_study) runs in
  tests/test_study.py::test_the_bias_cell_runs_a_short_study_through_the_same_modules.

## The front at 240 trials

`make size SIZE_TRIALS=240` runs this study: the start as trial 0, the committed design as trial 1,
238 TPE trials at seed 7 around the start, two objectives with every binding row a constraint.
We ran it as `python -m tubas.study run --trials 240 --seed 7 --with-committed --workers 6` with
the study code of commit 2ae9ff0 and the guard bands of commit afe1aca's layout. It took 4,382 s
on six of the machine's eight cores, 32,292 ngspice runs.

- 124 trials were screened out and 116 ran whole. All 116 met every binding row at every point
  with the guard bands and margins, and 28 of them formed the front.
- 31 trials drew a parameter set that an earlier trial had drawn and ran it again. Since commit
  0d7dc5e a repeated draw takes the earlier trial's figures without a run.
- The first feasible trial after the committed design was trial 13 (spread past the window
  0.901, 377.0 uA).

Part of that front (`python -m tubas.study propose` at commit 466bb6f, build/size/proposal.md).
The spread is over the study's 16 samples at tt 1.8 V on the schematic; "past the window" is the
worse side of the worse figure as a share of the window 0.97 to 1.02; the mirror columns give one
device's W L m.

| trial | alpha_p mean -/+ 3 sigma | alpha_n mean -/+ 3 sigma | past the window | greatest idd (uA) | N mirror (um2) | P mirror (um2) |
|---|---|---|---|---|---|---|
| 199, the first proposal | 0.960 to 1.051 | 0.928 to 1.059 | 0.839 | 378.3 | 15 | 15 |
| 149 | 0.958 to 1.054 | 0.926 to 1.061 | 0.878 | 362.0 | 16 | 12 |
| 155 | 0.956 to 1.057 | 0.924 to 1.063 | 0.910 | 344.4 | 15 | 10 |
| 56 | 0.961 to 1.048 | 0.923 to 1.065 | 0.932 | 338.8 | 26 | 15 |
| 156 | 0.952 to 1.062 | 0.919 to 1.070 | 1.030 | 311.7 | 15 | 10 |
| 124 | 0.948 to 1.067 | 0.911 to 1.079 | 1.182 | 298.0 | 18 | 15 |
| 237 | 0.926 to 1.099 | 0.898 to 1.099 | 1.589 | 291.5 | 10 | 15 |
| 1, the committed design | 0.925 to 1.098 | 0.901 to 1.088 | 1.562 | 340.2 | 10 | 10 |

The hand-sized design was off the front: trial 156, for one, is narrower (1.030) and draws less
(311.7 uA). From 291.5 to about 340 uA each microampere buys a good deal of spread; past 360 uA
the front flattens, and the last 16 uA of the study's 380 uA margin narrow the spread by only 0.04.

What narrows the spread over those 116 feasible trials: the five parameters that follow it most
closely, from the section "What moves the spread" of the same proposal.md (a correlation over the
trials, not a derivative):

| parameter | range over the feasible trials | with the spread | with idd |
|---|---|---|---|
| n_mirror_l | 0.5 to 1.0 um | -0.55 | +0.09 |
| source_m | 15 to 23 | -0.51 | +0.89 |
| p_mirror_m | 2 to 8 | -0.46 | +0.38 |
| sink_m | 2 to 5 | +0.46 | -0.14 |
| p_cascode_m | 4 to 8 | -0.38 | 0.00 |

- The spread narrows with longer N mirror channels and more P mirror fingers (more gate area in
  the z copies), and with more feedback current from the P sources, which pays in supply current
  and holds the follower-drain pole against the heavier mirror gates.
- This differs from the first attempt's sweep (section alpha's window), which scaled both
  mirrors at fixed W/L with the currents held. At twice the area that sweep reached alpha_p 0.949
  to 1.064 with bw_n 94 MHz on the schematic; trial 199 reached 0.960 to 1.051 with bw_n 322 MHz.
- Over these trials alpha_p's sigma barely follows the N mirror's gate area alone (exponent 0.01
  in proposal.md): the area moves little here, and the currents and the copies' geometry move the
  spread more.

## Adoption

### Trial 199, refused

`make adopt` at commit f8afdff built trial 199 in the scratch clone and ran `signoff run` whole:
SIGNOFF FAIL, and design/dccii.toml was left as it was.

- rxn read 107.6 ohm after extraction at fs_cold_high 1.62 V, 11 of the 30 points past 100 ohm;
  rxp 100.5 ohm at the same point. On the schematic the study had 90.5 ohm there.
- Extraction raised Rx on this layout by 4 to 12 % (rxp) and 17 to 20 % (rxn), where it lowered
  rxn by 4 to 14 % on the committed layout. The guard bands of one layout had not held for
  another. We have not traced which nets raise it; trial 199 halves the N sinks (sink_m 2) and the
  N cascodes (n_cascode_m 2) and doubles the P cascodes against the committed design.
- With rxn failing without any fault, the faults xn_feedback_tenth and feedback_wire_open_rx
  could catch nothing, and signoff failed them too.
- lef and rebuilt failed as well: adoption copied only dccii's LEF, while the filter places the
  conveyor and its abstract changes with it. Adoption now copies every rebuilt LEF (commit
  690f660).
- Its mismatch rows over signoff's 40 samples: alpha_p_mc 0.933 to 1.062, alpha_n_mc 0.919 to
  1.085; area 10,271 um2.

### The bands of two layouts

`python -m tubas.study guards --with design/dccii.toml` took the ratios of that run against
`signoff sim --schematic` of the same design and merged them with the bands of commit afe1aca,
the least low and the greatest high of each row. design/dccii.toml now holds rxp 0.9828 to 1.1246
and rxn 0.8593 to 1.1974, so the study asks for 83.5 ohm of rxn on the schematic. The proposal is
worked out again from the trials' stored schematic values under the bands the design file holds
(no trial is run again): 27 of the 116 stay feasible and 10 form the front.

| trial | alpha_p mean -/+ 3 sigma | alpha_n mean -/+ 3 sigma | past the window | greatest idd (uA) | N mirror (um2) | P mirror (um2) |
|---|---|---|---|---|---|---|
| 197, the proposal | 0.959 to 1.053 | 0.927 to 1.063 | 0.861 | 376.2 | 16 | 24 |
| 74 | 0.953 to 1.060 | 0.923 to 1.067 | 0.945 | 362.8 | 16 | 16 |
| 93 | 0.952 to 1.062 | 0.921 to 1.068 | 0.977 | 347.9 | 20 | 13 |
| 113 | 0.950 to 1.064 | 0.918 to 1.072 | 1.043 | 332.2 | 20 | 15 |
| 123 | 0.950 to 1.064 | 0.915 to 1.075 | 1.103 | 315.2 | 20 | 15 |
| 1, the committed design | 0.925 to 1.098 | 0.901 to 1.088 | 1.562 | 340.2 | 10 | 10 |

(`python -m tubas.study propose` at commit 690f660; the front holds five more trials between
these.)

### Trial 197, taken back for a stretch row

`make adopt` at commit c0f47a7 signed trial 197 off in the scratch clone (SIGNOFF PASS: spec 19
of 19, faults 8 of 8) and wrote it. An earlier run of the same adoption at commit 690f660 had
also passed, but adoption read signoff's verdict line as a whole and refused it; it now reads the
line's first two words.

- After extraction: rxn 93.5 ohm at fs_cold_high 1.62 V, bw_n 146.8 MHz at ss_cold 1.62 V, idd
  368.9 uA at fs_hot_low 1.98 V, beta_n 0.9559 at fs_hot_low 1.98 V; alpha_p_mc 0.950 to 1.048
  and alpha_n_mc 0.929 to 1.063 over signoff's 40 samples; area 10,371 um2.
- The classab deck of that time read the own stretch row classab_push_p past its 5 % limit at
  fs_hot_high, where the hand-sized design met it. signoff/pending had no row for it, and the
  locked open items let the project add none. We took the adoption back.

A study that prices only the binding rows can lose a stretch row the committed design meets. The
design file now names such rows under [study] keep (classab_push_p). When the proposal is
written, each feasible trial runs them on the schematic at every corner point, and a trial that
misses one leaves the front.

The classab figures behind this decision, for trial 197 and for the kept row over the study's
feasible trials, came from an earlier classab deck and are withdrawn (Topology study and design,
section 8, gives the bench as it is now). Trial 197's sizes live only in the study's storage,
which is not committed, so it has not been run again. The front below and docs/front.png were
formed with the withdrawn figures, and the study has not been proposed again since.

### Trial 32, adopted

The front that keeps every row (`python -m tubas.study propose` at commit 9cb72aa, build/size/
proposal.md; the plot is the same run's):

| trial | alpha_p mean -/+ 3 sigma | alpha_n mean -/+ 3 sigma | past the window | greatest idd (uA) | N mirror (um2) | P mirror (um2) |
|---|---|---|---|---|---|---|
| 32, the proposal | 0.951 to 1.061 | 0.918 to 1.066 | 1.041 | 354.3 | 14 | 8 |
| 39 | 0.951 to 1.062 | 0.917 to 1.073 | 1.060 | 338.9 | 18 | 15 |
| 26 | 0.948 to 1.064 | 0.916 to 1.068 | 1.079 | 338.0 | 14 | 6 |
| 134 | 0.949 to 1.065 | 0.913 to 1.077 | 1.134 | 321.2 | 18 | 15 |
| 1, the hand-sized design | 0.925 to 1.098 | 0.901 to 1.088 | 1.562 | 340.2 | 10 | 10 |

![alpha's spread against supply current over the 240 trials](front.png)

docs/front.png is generated by `python -m tubas.study propose` (tubas/study.py) from study
dccii-tpe-seed7 in build/size/study.db, under the merged bands and the kept row; do not edit it.
Its star, "committed design (trial 1)", marks the hand-sized design, the committed one at that
commit.

Trial 32 against the hand-sized design: the N mirror 0.75 um long at 4.5 um a finger (0.5 um at
5 um), the P mirror 2 fingers of 7.5 um (4 of 5 um), N cascodes 2 fingers (4), P cascodes 8 (4),
followers 28 fingers (32), P sources 21 (20), the lead resistors 3.75 um long (2 um). The sinks and
lead capacitors stay.

`make adopt` at commit 9cb72aa signed it off whole in the scratch clone, SIGNOFF PASS, and wrote
design/dccii.toml, lef/dccii.lef, lef/apf.lef and docs/rows.md. Its figures after extraction
with wire resistance, the hand-sized design's beside the stretch rows:

| row | trial 32, after extraction | worst at |
|---|---|---|
| rxp | 66.5 ohm | ss_cold 1.62 V |
| rxn | 78.2 ohm | ss_cold 1.62 V |
| alpha_p | 1.0010 to 1.0025 | sf_cold_high 1.62 V, sf_cold_low 1.98 V |
| alpha_n | 0.9805 to 0.9986 | sf_cold_high 1.62 V, fs_hot_high 1.98 V |
| beta_p, beta_n | 0.9609, 0.9595 at least | fs_hot_low 1.98 V |
| bw_p, bw_n | 171.8, 165.0 MHz at least | ss_cold 1.62 V |
| idd | 347.0 uA | fs_hot_low 1.98 V |
| psrr_p | 58.4 dB at least | fs_cold_high 1.98 V |
| damp_p, damp_n | 0.0070, 0.0083 | fs_hot_low 1.62 V |
| alpha_p_mc (stretch) | 0.948 to 1.052 over 40 samples; hand-sized 0.903 to 1.101 (signoff run at commit afe1aca) | tt |
| alpha_n_mc (stretch) | 0.900 to 1.071; hand-sized 0.897 to 1.110 | tt |
| classab_push_p (stretch) | 0.26 % (`signoff sim signoff/dccii.toml classab` on the tree of commit 6eb27d4, with the drive and arithmetic of the classab bench of commit c95405d) | ff_hot |
| area (stretch) | 10,910 um2; hand-sized 10,718 um2 | |

Every binding row at every point, on the schematic and after extraction, is in docs/rows.md,
written by the same adoption. The crossing screen of trial 32 (`make screen`, 40 points on the
schematic, docs/screen.md) finds no miss, and every corner where a row is worst there is a corner
of the sign-off configuration.

- The mismatch rows narrow, alpha_n's low side least (0.897 to 0.900). The front's designs trade
  alpha_n's two sides less well than alpha_p's: the study's objective is the worse of the two
  figures, and alpha_n's low side moves least with the mirror geometry.
- Against the hand-sized design after extraction (CI at commit c7dbbc7): the least bw_n rises to
  165.0 from 142.4 MHz, the greatest idd to 347.0 from 334.3 uA, the greatest rxn to 78.2 from
  64.0 ohm and rxp falls to 66.5 from 69.3 ohm.
- This is the second recorded attempt at alpha_p_mc and alpha_n_mc (signoff/pending).
- Since the third attempt M21 and M18 carry four fingers, not two, for classab_push_n (Topology
  study and design, section 13.5); the rest of trial 32 stands.

## `make` at commit 1778ddc: one objective

`make` on a fresh clone of commit 1778ddc (HOME empty, `taskset -c 0-7`) took 24 min 34 s: the
environment, the 32 gm/ID tables, the netlists, the start (3 min) and 150 TPE trials at seed 7 in
1,162 s, then the committed design once. The committed design was not among the trials.

- 125 trials were screened out and 25 ran whole; each of the 25 met every binding row at every point with
  the guard bands and margins; the first at trial 40.
- The proposal is trial 49, the feasible trial of narrowest alpha spread over the study's 16
  samples: alpha_p 0.9580 to 1.0527 and alpha_n 0.9280 to 1.0555, against 0.9250 to 1.0981 and
  0.9014 to 1.0885 for the committed design. It pays with supply current (377 uA at fs_hot_low
  1.98 V, 0.7 % inside the study's 380 uA) and margin: bw_n 1.9 % after its guard band, beta
  3.4 %, alpha_n 7.0 %, against 19.6 %, 20.2 % and 19.5 % for the committed design
  (build/size/proposal.md of that run, its table beside the committed design).
- The spread is still far from the window 0.97 to 1.02; choosing between spread and supply
  current, and adopting a design of the sizer's own, was the next step (section Adoption). This
  proposal was not adopted.

## The 60-trial study at commit b45c38a

This study came before the start of today, the screening and the search around the start; it is
kept as the record of the first attempt. `make size SIZE_TRIALS=60` (seed 7, at commit b45c38a) ran 60 trials in 2706 s on 8 cores, 45 s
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

`python -m tubas.study benchmark --seeds 1 2 3 --workers 7` (the recipe of `make
size-benchmark`, under `taskset -c 1-7` in a clone of commit 04b7cff, 1,635 s) ran TPE, Optuna's
random sampler and CMA-ES from the start of section "The start" alone, 45 trials a study, with
screening and around the start. The committed design is never enqueued. All three samplers work
on one score (design review DR27): 1000 plus the summed normalised miss for a trial that misses a
row, else the greatest supply current over 400 uA; a screened-out trial scores past every whole
one. CMA-ES is centred on the start (x0) with Optuna's default step, a sixth of each range; at 13
parameters it draws generations of 11, so the 44 trials after the start are four generations.

| sampler | seed | trials | ran whole | ngspice runs | ngspice runs to the first design that meets every row | feasible trials | best score |
|---|---|---|---|---|---|---|---|
| tpe | 1 | 45 | 4 | 2849 | 1533 (trial 27) | 4 | 0.7995 (trial 37) |
| random | 1 | 45 | 0 | 2205 | none | 0 | 1.03e+05 (trial 0) |
| cmaes | 1 | 45 | 5 | 3010 | 357 (trial 3) | 5 | 0.8525 (trial 3) |
| tpe | 2 | 45 | 4 | 2849 | 1288 (trial 22) | 4 | 0.8146 (trial 43) |
| random | 2 | 45 | 1 | 2366 | 1239 (trial 21) | 1 | 0.9174 (trial 21) |
| cmaes | 2 | 45 | 8 | 3493 | 357 (trial 3) | 8 | 0.771 (trial 3) |
| tpe | 3 | 45 | 10 | 3815 | 847 (trial 13) | 10 | 0.7745 (trial 33) |
| random | 3 | 45 | 1 | 2366 | 1141 (trial 19) | 1 | 0.803 (trial 19) |
| cmaes | 3 | 45 | 13 | 4298 | 259 (trial 1) | 13 | 0.8155 (trial 32) |

- From the start alone, every TPE and CMA-ES study and two of three random ones reached designs
  that meet every binding row at every point with the guard bands and margins. Mean ngspice runs
  to the first: CMA-ES 324, TPE 1,223, random 1,190 (two studies).
- CMA-ES finds one in its first generation: the start misses only bw_n, and a step of a sixth of
  the range about it lands on designs with more N mirror or cascode fingers. TPE needs its ten
  random start-up trials and some more; random sampling over the same bounds passes the screen
  in one trial of 45 or none.
- The least supply current among the feasible trials is 308.4 uA (CMA-ES seed 2, trial 3), where
  the committed design draws 340.2 uA (docs/rows.md, schematic, fs_hot_low 1.98 V).
- Screening keeps the cost down: a screened-out trial takes 49 runs, a whole one 210, so the 405
  trials took 27,251 runs instead of 85,050.

The first design from the start alone that meets every row is trial 1 of CMA-ES at seed 3, after
259 ngspice runs (the start's 49 and its own 210): N mirror 6 x 5 um at L 0.5 um, P mirror
6 x 6 um at L 0.5 um, N cascodes 2, P cascodes 8, followers 40, sources 21, sinks 3, lead
capacitors 3 fingers and resistors 2 um. Its rows on the schematic, worst point each
(benchmark study benchmark-cmaes-seed3 in build/size/benchmark.db of that run):

| row | worst | at | guarded violation |
|---|---|---|---|
| rxp, rxn | 57.56 ohm | ss_cold 1.62 V | -0.400, -0.424 |
| alpha_p | 0.9983 | fs_cold_high 1.98 V | -0.412 |
| alpha_n | 0.9994 | fs_hot_high 1.98 V | -0.253 |
| beta_p, beta_n | 0.9634 | sf_cold_low 1.98 V | -0.187, -0.191 |
| bw_p | 370.3 MHz | sf_cold_high 1.62 V | -0.337 |
| bw_n | 302.8 MHz | sf_cold_high 1.62 V | -0.245 |
| idd | 379.5 uA | fs_hot_low 1.98 V | -0.001 |
| psrr_p, psrr_n | 56.94 dB | fs_cold_high 1.98 V | -0.423 |
| startup | 1 | sf_cold_high 1.62 V | -0.053 |
| damp_p, damp_n | 0.0951, 0.0926 | fs_hot_low 1.98 V | -0.478, -0.501 |
| ring_p, ring_n | 0.0018 mV | | -0.998 |
| iy_ramp | 9.718 uA | fs_hot_low 1.62 V | -0.903 |

It holds idd only just inside the study's 380 uA; the designs of least current above trade the
followers' and sources' fingers for it.

Over the whole bounds of the parameter table instead (`--whole-bounds`, the first run of the
benchmark, in a clone of commit e913850, seed 1 only, stopped in seed 2): no trial of 135 passed
the screen, 6,615 ngspice runs in all. That run is why the study searches around its start. The
benchmark before screening (16 trials at seeds 1 to 3, commits b45c38a and 9c866e9) had found no
feasible trial either.
