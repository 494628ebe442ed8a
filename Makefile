PYTHON_SYS ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CELLS   := dccii apf bias
CONFIG  := signoff/dccii.toml

.PHONY: all venv netlist layout views topology rows rows-table schematic-rows screen screen-extracted test pytest signoff release clean

# `make`: the sizing study from the gm/ID start (the main job); `make signoff` signs off the
# committed design
all: size

$(VENV)/.done: pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.done

build/netlist/%.spice: templates/%.spice.j2 design/%.toml tubas/netlist.py $(VENV)/.done
	$(PY) -m tubas.netlist $* design/$*.toml $@

# The filter's lone R1 unit and C1, sized by design/apf.toml, for the apf bench's fp prediction
build/netlist/apf_lone.spice: templates/apf_lone.spice.j2 design/apf.toml tubas/netlist.py $(VENV)/.done
	$(PY) -m tubas.netlist apf_lone design/apf.toml $@

netlist: $(foreach c,$(CELLS),build/netlist/$(c).spice) build/netlist/apf_lone.spice

# One run draws the layout and writes its LEF abstract from the same cell (lef/ holds the
# committed copy, which signoff's rebuilt check compares with this one). The bias cell is drawn
# again from its netlist and placed as a subcell.
build/gds/dccii.gds build/lef/dccii.lef &: build/netlist/dccii.spice build/netlist/bias.spice $(wildcard tubas/layout/*.py) $(VENV)/.done
	$(PY) -m tubas.layout.dccii build/netlist/dccii.spice build/gds/dccii.gds build/lef/dccii.lef

# The filter's run draws the conveyor again from its netlist and places it as a subcell.
build/gds/apf.gds build/lef/apf.lef &: build/netlist/apf.spice build/netlist/dccii.spice build/netlist/bias.spice $(wildcard tubas/layout/*.py) $(VENV)/.done
	$(PY) -m tubas.layout.apf build/netlist/apf.spice build/netlist/dccii.spice build/gds/apf.gds build/lef/apf.lef

# The bias cell draws its transistors with the conveyor's row generator and its passives under them.
build/gds/bias.gds build/lef/bias.lef &: build/netlist/bias.spice $(wildcard tubas/layout/*.py) $(VENV)/.done
	$(PY) -m tubas.layout.bias build/netlist/bias.spice build/gds/bias.gds build/lef/bias.lef

layout: build/gds/dccii.gds build/lef/dccii.lef build/gds/apf.gds build/lef/apf.lef build/gds/bias.gds build/lef/bias.lef

# ---- hand-over views (architecture, section 3.4) --------------------------------------------------
# The symbols are committed under symbols/ and the LEFs come with the layout; the Verilog-A model
# is compiled here, and ngspice loads it with pre_osdi.
build/va/dccii.osdi: va/dccii.va
	@command -v openvaf >/dev/null || { echo "openvaf is not installed: the Verilog-A model cannot be compiled"; exit 1; }
	mkdir -p build/va
	openvaf va/dccii.va -o $@

views: layout build/va/dccii.osdi

# `make check-va`: the model against the transistors in the all-pass filter at every corner of
# the sign-off configuration, and its port figures against va/dccii.lib at tt (docs/va.md)
check-va: netlist build/va/dccii.osdi
	$(PY) -m tubas.va check

# `make va-table` writes va/dccii.lib from the whole sign-off run in build/signoff/dccii;
# `make check-va-table`, after `signoff run` in make test, holds the committed table to that run
# and to the design files as committed (design review DR35).
va-table: $(VENV)/.done
	$(PY) -m tubas.va table

check-va-table: $(VENV)/.done
	$(PY) -m tubas.va compare

# `make datasheet` writes docs/datasheet.md and its plots (docs/datasheet/) from the whole
# sign-off run in build/signoff/dccii, its extracted netlists and va/dccii.lib; `make
# check-datasheet`, after `signoff run` in make test, holds the datasheet's tables to that run,
# its open items to signoff/pending and its plots to the design files as committed (DR35).
datasheet: $(VENV)/.done
	$(PY) -m tubas.datasheet write

check-datasheet: $(VENV)/.done
	$(PY) -m tubas.datasheet compare

# Screening run at the crossings (docs/design.md, section 10), outside CI after a change that moves
# the design; its report is committed as docs/screen.md.
screen: netlist
	$(PY) -m tubas.screen build/netlist/dccii.spice build/screen
	cp build/screen/screen.md docs/screen.md

# The same screen on the extracted netlist. Magic names the lead resistors
# res_high_po_0p35 and the bias cell's R1 res_xhigh_po_1p41, the kit's fixed-width wrappers that
# the corner header leaves out, so they are written back as the res_high_po and res_xhigh_po at
# the width the wrapper's name gives.
screen-extracted: layout
	signoff extract $(CONFIG) dccii
	mkdir -p build/screen-extracted
	sed -E 's/sky130_fd_pr__res_(x?high)_po_([0-9]+)p([0-9]+) l=/sky130_fd_pr__res_\1_po w=\2.\3 l=/' \
	  build/extracted/dccii.spice > build/screen-extracted/dccii.spice
	$(PY) -m tubas.screen build/screen-extracted/dccii.spice build/screen-extracted

# The topology study of docs/design.md, section 2: four candidates at nine points.
topology: netlist
	$(PY) -m tubas.topology build/study/topology.md studies/candidates/A.sp studies/candidates/B.sp \
	  studies/candidates/C.sp build/netlist/dccii.spice

pytest: netlist layout
	$(PY) -m pytest -q

signoff: netlist layout
	signoff run $(CONFIG)

# Benches of the binding rows, run on the schematic by schematic-rows and rows
ROW_BENCHES := xport itransfer vtransfer supply psrr rampup xstep zport yport offset classab

# Every binding row on the schematic at each corner point, held to its limit (design review DR11).
# Pass --samples 0: with the mismatch rows of itransfer in the run, signoff sim runs only at tt.
schematic-rows: netlist
	for b in $(ROW_BENCHES); do \
	  signoff sim $(CONFIG) $$b --schematic --samples 0 > /dev/null || exit 1; done
	$(PY) -m tubas.rowcheck $(CONFIG) \
	  $(foreach b,$(ROW_BENCHES),build/signoff/dccii.sim.$(b)/spec/values.csv)

test: check-model check-loop check-rings check-apf check-bias check-startup check-va schematic-rows pytest signoff check-va-table check-datasheet

release: $(VENV)/.done
	$(PY) -m tubas.release signoff/pending

clean:
	rm -rf build

# Tables of the binding rows at every corner point (docs/rows.md) from a whole sign-off run and
# the schematic runs of each bench. rows-table takes the sign-off run already in build/signoff
# (`make adopt` calls it in its scratch clone after the run there).
rows: netlist layout
	signoff run $(CONFIG)
	$(MAKE) rows-table

rows-table:
	for b in $(ROW_BENCHES); do signoff sim $(CONFIG) $$b --schematic --samples 0 > /dev/null || exit 1; done
	$(PY) -m tubas.rowtable $(CONFIG) docs/rows.md build/signoff/dccii/spec/values.csv \
	  $(foreach b,$(ROW_BENCHES),build/signoff/dccii.sim.$(b)/spec/values.csv)

# ---- sizing steps (tubas/gmid.py, tubas/check_model.py, tubas/size.py) ------------------------
# `make gmid`: gm/ID tables of the four 1.8 V flavours at every process and temperature of the
# sign-off configuration (build/gmid); check-model, which runs in CI, needs only the three locked
# corners' tables (build/gmid/.locked);
# `make check-model`: equation-level Rx, Ry, Rz against the benches' AC figures at three corner
# points.
.PHONY: gmid check-model check-loop check-rings check-apf check-bias check-startup check-va va-table check-va-table datasheet check-datasheet size adopt size-benchmark

build/gmid/.locked: tubas/gmid.py tubas/header.py tubas/ngspice.py $(VENV)/.done
	$(PY) -m tubas.gmid --corner tt --corner ss_cold --corner ff_hot
	touch $@

build/gmid/.done: build/gmid/.locked $(CONFIG) signoff/dccii.limits.toml
	$(PY) -m tubas.gmid --crossings
	touch $@

gmid: build/gmid/.done

check-model: netlist build/gmid/.locked
	$(PY) -m tubas.check_model

# `make check-loop`: phase margin of each x port's loop broken at the follower drain, at every
# corner of the sign-off configuration (the second method behind damp_p and damp_n).
check-loop: netlist
	$(PY) -m tubas.loop build/netlist/dccii.spice

# `make check-apf`: the filter's fp and phase prediction against the apf bench on the schematic,
# at every corner of the sign-off configuration (tubas/apf.py, docs/apf.md)
check-apf: netlist
	$(PY) -m tubas.apf check

# `make check-bias`: the bias cell's start-up at three ramps, line change, output against the
# bench model and the start-up path's current, on the schematic at every corner of the sign-off
# configuration (tubas/bias.py, design record, section 12)
check-bias: netlist
	$(PY) -m tubas.bias check

# `make check-startup`: the locked startup row (rampup) on the conveyor's schematic at the -40 C
# corners of the sign-off configuration, where the reference without its start-up path stays off
# (design review DR30)
check-startup: netlist
	$(PY) -m tubas.bias startup

# `make check-rings`: the own ring and deep n-well check on the drawn conveyor (rules/check_rings.py)
check-rings: layout
	$(or $(PYTHON_EXE),python3) rules/check_rings.py build/gds/dccii.gds dccii

# `make size`: the gm/ID start, then the Optuna study from it with the committed design enqueued
# once for comparison (tubas/study.py), screened at the points of [study] screen. It keeps the
# Pareto front of alpha's spread against supply current and writes the front's design of narrowest
# spread with its table of every row at every point under build/size/ (proposal.md, front.png).
# `make adopt` signs that proposal off whole in a scratch clone of HEAD and only then writes
# design/dccii.toml, lef/dccii.lef and docs/rows.md, to be committed together. SIZE_TRIALS empty
# takes the study's default count.
SIZE_TRIALS ?=
SIZE_SEED   ?= 7
size: build/gmid/.done netlist
	$(PY) -m tubas.size --start
	$(PY) -m tubas.study run $(if $(SIZE_TRIALS),--trials $(SIZE_TRIALS)) --seed $(SIZE_SEED) --with-committed

adopt: $(VENV)/.done
	$(PY) -m tubas.study adopt build/size/proposal.toml

# TPE, random sampling and CMA-ES from the gm/ID start on one score (docs/sizing.md); not part of CI.
size-benchmark: build/gmid/.done netlist
	$(PY) -m tubas.size --start
	$(PY) -m tubas.study benchmark $(if $(SIZE_TRIALS),--trials $(SIZE_TRIALS)) --seeds 1 2 3
