#!/usr/bin/env python3
# One worker of a shared study: python worker.py STORAGE NAME SEED TRIALS WORKER OUT
import sys
from pathlib import Path

from tubas.sizer import search
from tubas.netlist import load_design
from tubas.ngspice import ROOT

storage, name, seed, trials, worker, out = sys.argv[1:7]
# Random sampling over the whole bounds: no start file, and each worker its own seed.
search.run_study(storage, name, "random", int(seed), int(trials), 2, [],
                load_design(ROOT / "design" / "dccii.toml"), Path(out),
                config=Path(__file__).with_name("config.toml"), screening=False, near_start=False,
                worker=worker)
