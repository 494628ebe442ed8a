"""The ngspice model header of a corner, built from the same parts that signoff writes.

A corner of the locked specification names a process (tt, ss, ff), a temperature and, at the
extremes, a resistor and capacitor corner; the kit's `.lib ss` section would load nominal resistors
and capacitors, so the header includes the continuous parameter files one by one (design review DR2).
"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "nom"
    cap: str = "nom"


# The three corners of the locked specification.
CORNERS = {
    "tt": Corner("tt", "tt", 27.0),
    "ss_cold": Corner("ss_cold", "ss", -40.0, "high", "high"),
    "ff_hot": Corner("ff_hot", "ff", 125.0, "low", "low"),
}
SUPPLIES = (1.62, 1.8, 1.98)


def kit_root(kit: str = KIT) -> Path:
    """The kit's folder under PDK_ROOT; a kit that is not installed is an error."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech").is_dir():
        raise FileNotFoundError(f"kit {kit} not found under PDK_ROOT")
    return root


def model_header(corner: Corner, vdd: float, vcm: float = 0.9, kit: str = KIT,
                 mismatch: bool = False) -> str:
    """SPICE lines that load the corner's models and set temperature, vdd and vcm.

    With mismatch, the FET models draw their local variation from ngspice's seed option, as in
    signoff's sample runs."""
    cont = kit_root(kit) / "libs.tech" / "combined" / "continuous"
    parts = [f"parameters_fet_{corner.process}.spice", f"parameters_res_{corner.res}.spice",
             f"parameters_cap_{corner.cap}.spice", "models_global.spice", "models_fet.spice",
             "models_bjt.spice", "models_resistors.spice", "models_capacitors.spice",
             "models_diodes.spice"]
    lines = [f"* models: {kit} continuous, {corner.name} ({corner.process}, res {corner.res}, "
             f"cap {corner.cap})",
             f".param mc_mm_switch={int(mismatch)} mc_pr_switch=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    for part in parts:
        path = cont / part
        if not path.is_file():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    lines += [f".temp {corner.temp:g}", f".param vdd={vdd:g} vcm={vcm:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(kit: str = KIT) -> str:
    """The kit's ngspice start-up lines (hsa compatibility), to be written as .spiceinit."""
    return (kit_root(kit) / "libs.tech" / "combined" / "spinit").read_text()


def config_corners(config: Path) -> list[Corner]:
    """Every [[corner]] of a sign-off configuration and of the files it includes, in order."""
    with config.open("rb") as f:
        data = tomllib.load(f)
    out: list[Corner] = []
    if data.get("include"):
        out += config_corners(config.parent.parent / data["include"])
    for c in data.get("corner", []):
        out.append(Corner(c["name"], c["process"], float(c["temp"]), c.get("res", "nom"),
                          c.get("cap", "nom")))
    return out
