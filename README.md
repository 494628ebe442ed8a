# TUBAS — Translinear Unity-Buffer Auto-Sizer

TUBAS sizes current-mode blocks on the sky130 process and carries them to signed-off layout. Its
first block is the class-AB translinear-loop DCCII with super-source-follower x ports of the DCCII
paper, moved to one 1.8 V supply with the signal ground at 0.9 V; with it come the paper's
first-order all-pass filter, a bias cell and hand-over views (symbol, LEF, Verilog-A model,
datasheet). The next release sizes the FDCCII and its biquad.

The conveyor (cell `dccii`, ports `y xp xn z vdd vss`) carries its own bias: the bias cell
(cell `bias`, ports `iout vdd vss`), the PTAT reference of pnp_05v5 and res_xhigh_po with its own
loop amplifier and start-up, sits inside it as a subcell and gives about 4.8 uA at 27 C. Each x
port is rated for 0.2 pF of load. The all-pass filter (cell `apf`, ports `in out vcm vdd vss`)
wraps one conveyor with res_xhigh_po resistors R1 and R2 = R3 = 2 R1 and a grounded MiM
capacitor, for fp near 1 MHz at tt; docs/apf.md gives its prediction and figures. Both are signed
off on their extraction with wire resistance (docs/design.md, section 9.1). The bias cell is also
signed off on its own, and `make check-bias` runs its rows on the schematic (docs/design.md,
section 12). The
specification is signoff/dccii.limits.toml (locked). What is not met or not built yet is listed
in signoff/pending, one row each; CI prints it. docs/design.md is the design record (topology
study at nine corner points, device map, tubs, derived targets, damping, crossings); docs/review.md
maps the design review's findings to tests and runs; docs/datasheet.md is the generated
datasheet of the three cells; docs/rows.md gives every binding row at the
30 corner points of the sign-off configuration (the nine of the specification and the crossing
corners that docs/screen.md names).

## Two commands

On a fresh machine, from the repository's root (each creates the Python environment .venv first):

    make          # sizes the conveyor: the gm/ID start, then the Optuna study from it with the committed design for comparison, the front of alpha's spread against supply current, and the proposal
    make test     # builds, runs check-model, check-loop, check-rings, check-apf, check-bias, check-startup, check-va, schematic-rows and the tests, then `signoff run signoff/dccii.toml` whole, check-va-table and check-datasheet

`make` writes only under build/size/: the start (start.toml), the study (study.db, SQLite),
proposal.md with every binding row at every point of the proposal, each row's least margin beside
the committed design's and the Pareto front of alpha's spread against supply current, the plot
front.png, and proposal.toml with proposal.json when some trial meets every row. The 240-trial
study of docs/sizing.md took 4,382 s on six cores. `make signoff` builds the committed conveyor
(netlist, layout) and signs it off. `make test` builds only from the committed sizes in
design/dccii.toml; the sizing study writes there only through `make adopt`. `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 47640d6, with the
other six cores idle, took 53 minutes and ended SIGNOFF PASS: 4 minutes before `signoff run`,
then spec 2,178 s and faults 812 s, with the conveyor and the filter extracted with wire
resistance and the bias cell with capacitance. With the bias cell inside the conveyor, `taskset -c
0,1 bash .ci/run` on a clean clone of commit 179ad8b took 33 minutes and ended SIGNOFF PASS:
spec 1,323 s and faults 432 s, every cell extracted as before; with all eight cores the run of
commit 25f8e57 took 15 minutes. With the Verilog-A check, the datasheet, the shared-study test
and the larger R1, `taskset -c 4,5 bash .ci/run` on a clean clone of commit d792629 took 35
minutes and ended SIGNOFF PASS, with check-va-table and check-datasheet passing. With the sizer
split by step, the third attempt at the z path and the P mirror at four fingers, `taskset -c 0,1
bash .ci/run` on a clean clone of commit 7c9d123 took 43 minutes and ended SIGNOFF PASS: spec
1,666 s and faults 600 s, 513 tests passed and one listed miss. The budget is 60 minutes; docs/design.md, section 9.1, gives what each bench costs.

Other targets:

- `make netlist`, `make layout`, `make signoff`;
- `make topology`, the topology study of docs/design.md;
- `make gmid`, gm/ID tables from the tool's own ngspice sweeps at every process and temperature of
  the sign-off configuration, 32 tables (134 MB) in 122 s on 4 cores (`make gmid` in a clone at
  commit cf894c1); check-model builds only the three locked corners' 12, 35 s on two cores
  (`tubas.gmid --corner tt --corner ss_cold --corner ff_hot --jobs 2` under `taskset -c 4,5` at
  commit f98e03a; 17 s for the tables of commit e459562, which held no charge matrix);
- `make check-model`, equation-level Rx, Ry, Rz and the current bandwidth against ngspice
  (docs/equations.md);
- `make check-rings`, the own ring and deep n-well check on the drawn conveyor (rules/check_rings.py,
  run by $PYTHON_EXE or python3, which must have the klayout module);
- `make check-loop`, the phase margin of each x port's loop at every corner of the sign-off
  configuration, held to 48 deg;
- `make check-bias`, the bias cell's start-up at the 1 ms, 100 ms and 1 us supply ramps, its line
  change, its output current against the bench model and the start-up path's current after start,
  on the schematic at every corner of the sign-off configuration; `.venv/bin/python -m tubas.bias
  check --crossings` runs it at the 40 crossing points;
- `make check-startup`, the locked startup row (rampup) on the conveyor's schematic at the five
  -40 C corners of the sign-off configuration, which catches the conveyor whose reference has lost
  its start-up path (docs/design.md, section 12.6);
- `make check-apf`, the all-pass filter's fp and phase prediction and its gain against the apf
  bench on the schematic at every corner of the sign-off configuration, held to 5 %, 5 deg and
  1 dB; `.venv/bin/python -m tubas.apf check --crossings` runs it at the 40 crossing points;
- `make views`, the layout's LEFs and the Verilog-A model compiled by OpenVAF into
  build/va/dccii.osdi; the xschem symbols are committed under symbols/;
- `make check-va`, the Verilog-A model against the transistors in the all-pass filter at every
  corner of the sign-off configuration (fp within 1 %, the phase at fp within 1 deg, |H| within
  0.2 dB from fp/100 to 10 fp) and its port figures at tt against va/dccii.lib (docs/va.md);
- `make va-table`, va/dccii.lib again from the whole sign-off run in build/signoff/dccii, to be
  committed with any change to a design file; `make check-va-table`, which `make test` runs after
  `signoff run`, fails where the committed table differs from that run or from the design files as
  committed;
- `make datasheet`, docs/datasheet.md and its plots (docs/datasheet/) from the whole sign-off run
  in build/signoff/dccii, to be committed with va/dccii.lib; `make check-datasheet`, which `make
  test` runs after `signoff run`, fails where the committed datasheet differs from that run, from
  signoff/pending or from the design files as committed;
- `make screen` and `make screen-extracted`, the shortest benches at the 40 crossing points on the
  schematic and on the extracted netlist (docs/screen.md), run outside CI after a change that moves
  the design;
- `make size`, the same as `make`; `SIZE_TRIALS=N` sets the trial count; `--sampler` takes tpe
  or random (CMA-ES cannot sample the study's two objectives and is refused; it runs under
  `make size-benchmark`). `.venv/bin/python -m
  tubas.study run --config signoff/NAME.toml` (also `tubas size run`) takes its rows and corners
  from another configuration, which must carry the rows over mismatch samples that
  [study.mismatch] of the design file names; `--with-committed` enqueues the committed design as
  the second trial (docs/sizing.md); `--block bias --from-committed` sizes the bias cell from the
  [study] table of design/bias.toml, starting from its committed sizes, under
  build/size/blocks/bias (Sizing, section A second block: the bias cell);
- `make adopt`, which signs the proposal off whole in a scratch clone of HEAD (build/size/adopt) and
  only after SIGNOFF PASS writes design/dccii.toml, lef/dccii.lef and docs/rows.md, to be committed
  together; it refuses a proposal that the committed design dominates. The proposal keeps the
  stretch rows named under [study] keep in design/dccii.toml, which each feasible trial runs on
  the schematic when the proposal is written;
- `.venv/bin/python -m tubas.study propose`, the proposal and the plot of the front again from the
  study's storage, the plot to docs/front.png;
- `make size-benchmark`, TPE, Optuna's random sampler and CMA-ES from the same start on one score,
  45 trials a study at seeds 1, 2 and 3; the nine studies took 1,635 s on 7 cores
  (docs/sizing.md, Samplers);
- `make schematic-rows`, every binding row of the conveyor on the schematic at the corner points
  where signoff judges it, held to its limit (`signoff sim --schematic` of each bench);
- `make rows`, docs/rows.md;
- `make release`, which refuses while signoff/pending holds a row.

## The Verilog-A model

va/dccii.va is the conveyor's hybrid matrix for system simulation, linear about the operating
point, with its parameters at each corner of the sign-off configuration in va/dccii.lib, written
from a whole sign-off run (docs/va.md). After `make views`:

    .control
    pre_osdi /path/to/build/va/dccii.osdi
    .endc
    .lib /path/to/va/dccii.lib tt
    X1 y xp xn z vdd vss dccii

The model carries no supply dependence, swing limit, noise or mismatch; the transistor netlist
stays the reference for those.

## A second sizing worker on another machine

The study keeps its trials in an SQLite file, build/size/study.db, unless `--storage` names any
SQLAlchemy URL. Several machines can work on one study through a PostgreSQL database that all of
them reach; the driver, psycopg2 (psycopg2-binary), is among the test packages:

    # on each machine, from a clone at the same commit, after `make gmid` and
    # `.venv/bin/python -m tubas.size --start`
    .venv/bin/python -m tubas.study run --storage postgresql://USER@HOST/tubas --name dccii-shared \
        --trials 20 --worker NAME

Each worker adds its trials to the one study and samples from all trials so far. `--worker`
gives it a name of its own, one per running worker; a worker that is stopped in the middle of a
trial and started again under the same name marks that trial failed before it goes on. Without a
name, a stopped trial stays marked as running. Such a study is a search, not
a reproducible run; only the adopted design/dccii.toml is the record. The study name and storage
go into the design file's comments on adoption.

tests/test_postgres.py runs this route against a server of its own: initdb and pg_ctl from
Debian's postgresql package under the package's account (both refuse root), the socket in the
data folder and no network address. Two workers share a study of tests/cases/postgres (tt and
ss_cold, the xport and supply benches with Rx over mismatch samples at ss_cold, random sampling,
two trials each); the second is stopped in the
middle of its first trial and started again. The study then holds five trials, four complete and
the stopped one failed, and the four designs run again through SQLite give the same figures to
four digits. The test took 24 s on four cores at commit 1271a98 (`pytest tests/test_postgres.py`),
with tt alone, and 47 s under `taskset -c 4-7` at commit 0dd90d2; the server is stopped and its
folder removed, pass or fail.

## Tools the project needs

- `signoff`, the machine's sign-off command. Its last line is the verdict, and only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
  list.
- ngspice, Magic, Netgen and KLayout, and the sky130A kit under `$PDK_ROOT`.
- OpenVAF, which compiles the Verilog-A model for ngspice's OSDI interface; .ci/run stops with
  `missing tool: openvaf` where it is not installed.
- Python 3.11 with numpy, scipy, optuna, cmaes, jinja2, spicelib, gdstk, matplotlib, pytest and
  psycopg2-binary (installed into .venv by `make venv` from pyproject.toml).
- Debian's postgresql package for the shared-study test; .ci/run installs it.

## Layout of the repository

    templates/   jinja2 SPICE templates of each cell     design/   committed sizes (dccii.toml, apf.toml, bias.toml)
    benches/     ngspice decks, shared by study and sign-off
    tubas/       netlist, header, topology study, the sizer (tubas/sizer), layout generators, release
    studies/     candidate netlists of the topology study
    signoff/     dccii.toml, the locked limits, pending
    va/          the Verilog-A model and its parameter table (dccii.va, dccii.lib)
    docs/        design.md, apf.md, va.md, review.md, datasheet.md (generated, plots in datasheet/)
    tests/       pytest; cases (own inputs), fixtures (taken from elsewhere), faults (patches)
    build/       everything generated; never committed
