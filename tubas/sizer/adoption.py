from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

from tubas.netlist import load_design
from tubas.ngspice import CONFIG, ROOT
from tubas.sizer.block import block_of
from tubas.sizer.front import dominates
from tubas.sizer.search import OUT


class AdoptionRefused(RuntimeError):
    pass


def step(cmd: list[str], cwd: Path, what: str, logs: Path, log=print) -> str:
    """One command of the adoption; its output goes to logs/WHAT.txt, and a failure refuses."""
    log(f"adopt: {what}: {' '.join(cmd)}", flush=True)
    done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    text = done.stdout + done.stderr
    logs.mkdir(parents=True, exist_ok=True)
    (logs / (what.replace(" ", "-") + ".txt")).write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise AdoptionRefused(f"{what} failed in the scratch clone {cwd}:\n{tail}")
    return text


def check_dominance(summary: Path) -> dict:
    """The proposal's and the committed design's objectives from proposal.json; refused when the
    committed design is missing, is the proposal, or dominates it."""
    if not summary.is_file():
        raise FileNotFoundError(f"proposal figures {summary} not found: run the study or propose")
    figures = json.loads(summary.read_text())
    mine, theirs = figures.get("objectives"), (figures.get("committed") or {}).get("objectives")
    if not mine or not theirs:
        raise AdoptionRefused(f"{summary} holds no committed design's figures to compare")
    if figures["committed"]["trial"] == figures["trial"]:
        raise AdoptionRefused("the proposal is the committed design")
    if figures["committed"].get("feasible") and dominates(tuple(theirs), tuple(mine)):
        raise AdoptionRefused(f"the committed design (spread {theirs[0]:.3f}, greatest "
                              f"{theirs[1]:.4g}) dominates the proposal (spread {mine[0]:.3f}, "
                              f"greatest {mine[1]:.4g})")
    return figures


def share_venv(venv: Path, target: Path) -> None:
    """An environment for the scratch clone on the project's installed packages: its own
    pyvenv.cfg and a python link, the project's lib linked, and .done newer than the clone's
    pyproject.toml. Link no whole .venv: a make in the clone would then rebuild the project's own
    environment from the clone. Python run with -m in the clone imports the clone's tubas."""
    if not (venv / "pyvenv.cfg").is_file():
        raise FileNotFoundError(f"no environment at {venv}: run make venv first")
    (target / "bin").mkdir(parents=True)
    shutil.copyfile(venv / "pyvenv.cfg", target / "pyvenv.cfg")
    (target / "bin" / "python").symlink_to((venv / "bin" / "python").resolve())
    (target / "lib").symlink_to((venv / "lib").resolve())
    (target / ".done").touch()


def signed_off(text: str) -> bool:
    """Only a last line that opens with SIGNOFF PASS is signed off ('SIGNOFF PASS dccii: ...')."""
    lines = text.strip().splitlines()
    return bool(lines) and lines[-1].split(":")[0].split()[:2] == ["SIGNOFF", "PASS"]


def adopt(proposal: Path, root: Path = ROOT, scratch: Path = OUT / "adopt",
          venv: Path = ROOT / ".venv", log=print, rows: bool = True) -> Path:
    """Sign the proposal off in a scratch clone of the repository's HEAD and only then write it
    into root as its block's design file, with the LEFs and docs/rows.md (design review DR25).
    The design file written."""
    check_dominance(proposal.with_suffix(".json"))
    # a proposal without w, l, m on some device, or without its block's table, is refused
    design = Path("design") / f"{block_of(load_design(proposal)).cell}.toml"
    logs = scratch.parent / f"{scratch.name}-logs"
    for old in (scratch, logs):
        shutil.rmtree(old, ignore_errors=True)
    scratch.parent.mkdir(parents=True, exist_ok=True)
    step(["git", "clone", "--quiet", str(ROOT), str(scratch)], scratch.parent, "clone", logs, log)
    share_venv(venv, scratch / ".venv")
    shutil.copyfile(proposal, scratch / design)
    step(["make", "netlist", "layout"], scratch, "netlist and layout", logs, log)
    # a cell that places the block, as the filter places the conveyor, changes its abstract too
    lefs = sorted((scratch / "build" / "lef").glob("*.lef"))
    for lef in lefs:
        shutil.copyfile(lef, scratch / "lef" / lef.name)
    text = step(["signoff", "run", str(CONFIG.relative_to(ROOT))], scratch, "signoff run", logs,
                log)
    if not signed_off(text):
        last = text.strip().splitlines()[-1] if text.strip() else "nothing"
        raise AdoptionRefused(f"signoff run in the scratch clone {scratch} ended {last!r}")
    if rows:
        step(["make", "rows-table"], scratch, "rows table", logs, log)
    shutil.copyfile(proposal, root / design)
    for lef in lefs:
        shutil.copyfile(scratch / "lef" / lef.name, root / "lef" / lef.name)
    if rows:
        shutil.copyfile(scratch / "docs" / "rows.md", root / "docs" / "rows.md")
    return root / design
