# TUBAS flow. `make` builds the committed conveyor and signs it off (the sizing study comes in a
# later step); `make test` runs the tests, the own checks and `signoff run` whole.
PYTHON_SYS ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CELLS   := dccii
CONFIG  := signoff/dccii.toml

.PHONY: all venv netlist layout topology test pytest signoff release clean

all: signoff

$(VENV)/.done: pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.done

build/netlist/%.spice: templates/%.spice.j2 design/%.toml tubas/netlist.py $(VENV)/.done
	$(PY) -m tubas.netlist $* design/$*.toml $@

netlist: $(foreach c,$(CELLS),build/netlist/$(c).spice)

build/gds/dccii.gds: build/netlist/dccii.spice $(wildcard tubas/layout/*.py) $(VENV)/.done
	$(PY) -m tubas.layout.dccii build/netlist/dccii.spice $@

layout: build/gds/dccii.gds

# The topology study of docs/design.md, section 2: four candidates at nine points.
topology: netlist
	$(PY) -m tubas.topology build/study/topology.md studies/candidates/A.sp studies/candidates/B.sp \
	  studies/candidates/C.sp build/netlist/dccii.spice

pytest: netlist layout
	$(PY) -m pytest -q

signoff: netlist layout
	signoff run $(CONFIG)

test: pytest signoff

release: $(VENV)/.done
	$(PY) -m tubas.release signoff/pending

clean:
	rm -rf build
