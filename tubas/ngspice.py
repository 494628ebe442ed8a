"""Run one ngspice deck in its own folder under a corner's model header, and read what it prints.

Every run of the sizing tool goes through here: one folder a run, `set num_threads=1` in the
deck's control block, the kit's .spiceinit beside it, and the spice options of the sign-off
configuration, so that a figure of the tool and a figure of `signoff sim` come from the same deck.
"""
from __future__ import annotations

import math
import re
import subprocess
import tomllib
from pathlib import Path

from tubas.header import KIT, Corner, model_header, spiceinit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "dccii.toml"
TIMEOUT_S = 300  # a run that has not ended by then is a failed run, never a pass

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
# A meas line carries where it was taken after its value: "iy_ramp = 2.2e+00 at= 1.0e-04".
MEAS_TAIL = re.compile(r"(\s+(at|from|to|with)=\s*\S+)+\s*$")
# ngspice prints these on a failed parse, a missing model or a failed analysis and still exits 0.
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|no such vector|is not found|unknown subckt|"
                        r"Circuit not parsed|run simulation\(s\) aborted|could not find",
                        re.IGNORECASE)


def spice_options(config: Path = CONFIG) -> str:
    """The [spice] options of the sign-off configuration (reltol, rshunt)."""
    with config.open("rb") as f:
        return tomllib.load(f).get("spice", {}).get("options", "")


def write_deck(folder: Path, title: str, corner: Corner, vdd: float, body: str,
               vcm: float = 0.9, kit: str = KIT, options: str | None = None,
               seed: int | None = None) -> Path:
    """Title, corner header, options and body as run.sp in folder, with the kit's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    # a kit that is not installed raises here
    header = model_header(corner, vdd, vcm, kit=kit, mismatch=seed is not None)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    opts = spice_options() if options is None else options
    if seed is not None:
        opts = f"seed={seed} {opts}".strip()
    deck = folder / "run.sp"
    deck.write_text(f"* {title}\n{header}" + (f".option {opts}\n" if opts else "") + body)
    return deck


def run_ngspice(deck: Path, timeout: float = TIMEOUT_S) -> str:
    """Run a deck in batch mode in its folder; its log. A crash, time-out or error line raises."""
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as e:
        raise RuntimeError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise RuntimeError(f"ngspice timed out after {timeout} s on {deck}") from e
    log = proc.stdout + proc.stderr
    (deck.parent / "run.log").write_text(log)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice exited {proc.returncode} on {deck}:\n{log[-2000:]}")
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise RuntimeError(f"ngspice reported errors on {deck}:\n" + "\n".join(bad[:10]))
    return log


def parse_figures(log: str, names: list[str]) -> dict[str, float]:
    """The figures printed as 'name = number'; a missing, repeated or garbled figure raises."""
    found: dict[str, float] = {}
    for line in log.splitlines():
        m = FIGURE_LINE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, text = m.group(1), MEAS_TAIL.sub("", m.group(2)).strip()
        value = float(text)  # ValueError on anything but one number
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {text}")
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"figures not printed: {missing}")
    return found


def bench_body(bench: str) -> str:
    """A bench deck as signoff runs it: its title line dropped, $ROOT the project's folder."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return text.split("\n", 1)[1].replace("$ROOT", str(ROOT))
