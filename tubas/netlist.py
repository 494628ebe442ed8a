"""Render each cell's SPICE subcircuit from its jinja2 template and the committed design."""
from __future__ import annotations

import sys
import tomllib
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent


def load_design(path: Path) -> dict:
    """Read a design file; every device entry must carry w, l and m."""
    with path.open("rb") as f:
        design = tomllib.load(f)
    for name, dev in design.get("dev", {}).items():
        missing = {"w", "l", "m"} - set(dev)
        if missing:
            raise ValueError(f"{path}: device {name} lacks {sorted(missing)}")
    return design


def render_cell(cell: str, design: dict, templates: Path = ROOT / "templates") -> str:
    """The cell's subcircuit text; an undefined template variable is an error, not a blank."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(templates),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(f"{cell}.spice.j2").render(**design)


def main(argv: list[str]) -> int:
    cell, design_path, out = argv[1], Path(argv[2]), Path(argv[3])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_cell(cell, load_design(design_path)))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
