"""Render each cell's SPICE subcircuit from its jinja2 template and the committed design."""
from __future__ import annotations

import functools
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


# ---- CELLS INSIDE CELLS --------------------------------------------------------------------------
# The conveyor instantiates the bias cell without holding its text, so a deck that includes a
# cell's netlist includes the netlist of each project cell it instantiates as well, from beside it.

@functools.cache
def project_cells(templates: Path = ROOT / "templates") -> set[str]:
    """The cells that the project renders, one a template."""
    return {p.name.removesuffix(".spice.j2") for p in templates.glob("*.spice.j2")}


def cards(text: str) -> list[list[str]]:
    """The words of each card, continuation lines joined, comments and blank lines left out."""
    out: list[list[str]] = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and out:
            out[-1] += [w for w in [words[0][1:]] + words[1:] if w]
        else:
            out.append(words)
    return out


def defined(text: str) -> set[str]:
    """The subcircuits that a netlist defines, lower case."""
    return {w[1].lower() for w in cards(text) if w[0].lower() == ".subckt" and len(w) > 1}


def instantiated(text: str) -> list[str]:
    """The project cells that a netlist instantiates and does not define, in order of use."""
    cells, own, found = project_cells(), defined(text), []
    for words in cards(text):
        if not words[0].lower().startswith("x"):
            continue
        names = [w for w in words[1:] if "=" not in w]
        cell = names[-1].lower() if names else ""
        if cell in cells and cell not in own and cell not in found:
            found.append(cell)
    return found


def includes(*netlists: Path, beside: Path | None = None) -> str:
    """.include lines for the netlists and for each project cell that they instantiate, found as
    CELL.spice beside the netlist that instantiates it, or in beside when given."""
    queue = [n.resolve() for n in netlists]
    known = set().union(*(defined(n.read_text()) for n in queue))
    for path in queue:  # grows as cells are found
        for cell in instantiated(path.read_text()):
            if cell in known:
                continue
            sub = ((beside or path.parent) / f"{cell}.spice").resolve()
            if not sub.is_file():
                raise FileNotFoundError(f"{sub} is missing: {path.name} instantiates the cell "
                                        f"{cell}; run `make netlist` or render it beside")
            known |= defined(sub.read_text())
            queue.append(sub)
    return "".join(f".include {p}\n" for p in queue)


def write_cell(folder: Path, cell: str, design: dict) -> Path:
    """The cell's netlist rendered from a design into folder, and beside it each project cell that
    it instantiates, rendered from its committed design (design/CELL.toml)."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    text = render_cell(cell, design)
    path.write_text(text)
    for sub in instantiated(text):
        write_cell(folder, sub, load_design(ROOT / "design" / f"{sub}.toml"))
    return path


def main(argv: list[str]) -> int:
    cell, design_path, out = argv[1], Path(argv[2]), Path(argv[3])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_cell(cell, load_design(design_path)))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
