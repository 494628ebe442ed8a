from __future__ import annotations

import json
import math
import shutil
import statistics
from copy import deepcopy
from pathlib import Path

from tubas.netlist import write_cell
from tubas.ngspice import CONFIG, ROOT
from tubas.sizer import evaluation
from tubas.sizer.block import (Block, Param, apply, block_of, design_path, design_settings,
                               device_values, group, parameters)
from tubas.sizer.configuration import Point, Row, read_points, read_rows, row_points
from tubas.sizer.constraints import constraint_keys, constraints, violation
from tubas.sizer.front import (best_trial, dominates, feasible, objectives, pareto_front,
                               trial_note, violation_map)


# ---- KEPT ROWS ---------------------------------------------------------------------------------

# Stretch rows that the committed design meets and that the study does not run, named in
# [study] keep of the design file. A proposal must meet them too: they run on the schematic for
# every feasible trial when the proposal is written, and a trial that misses one leaves the front.
def kept_rows(base: dict, config: Path = CONFIG) -> list[Row]:
    names = base.get("study", {}).get("keep", [])
    return read_rows(config, names, cell=block_of(base).cell) if names else []


def kept_misses(study, base: dict, rows: list[Row], points: list[Point], config: Path,
                out: Path, workers: int) -> dict[int, str] | None:
    """keep_misses over a study's trials rescored under the design file's bands; None when the
    design file keeps no row."""
    keep = kept_rows(base, config)
    if not keep:
        return None
    trials = rescored(study.get_trials(deepcopy=False), base, rows, points)
    return keep_misses(trials, base, keep, config, out, workers)


def keep_misses(trials: list, base: dict, rows: list[Row], config: Path, out: Path,
                workers: int) -> dict[int, str]:
    """Each feasible trial's kept rows on the schematic: trial number -> the first row it misses
    with its worst value, or '' where it keeps them all."""
    points = read_points(config, rows)
    cell, params = block_of(base).cell, parameters(base)
    out_map: dict[int, str] = {}
    for t in trials:
        if t.values is None or not feasible(t):
            continue
        folder = out / "keep" / f"{t.number:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = write_cell(folder, cell, apply(base, {p.name: t.params[p.name] for p in params},
                                                 params))
        values = evaluation.evaluate(netlist, rows, points, folder, workers).values
        note = ""
        for r in rows:
            worst, where = max((violation(r, values[(r.name, q.label)], {}, {}), q.label)
                               for q in row_points(r, points))
            if worst > 0 and not note:
                note = f"{r.name} {values[(r.name, where)]:.4g} at {where}"
        out_map[t.number] = note
        shutil.rmtree(folder, ignore_errors=True)
    return out_map


# ---- THE DESIGN FILE ---------------------------------------------------------------------------

def table_notes(text: str) -> dict[str, list[str]]:
    """The comment lines right above each table's header in a design file's text, by table. The
    first table's are the file's head, which design_text writes anew, so they are left out."""
    notes: dict[str, list[str]] = {}
    above: list[str] = []
    for line in text.splitlines():
        bare = line.strip()
        if bare.startswith("#"):
            above.append(bare[1:].strip())
        elif bare.startswith("[") and bare.endswith("]"):
            notes[bare.strip("[]").strip()] = above if notes else []
            above = []
        else:
            above = []
    return notes


def toml_value(value) -> str:
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    return json.dumps(value)


def design_text(design: dict, provenance: list[str], notes: dict[str, list[str]] | None = None
                ) -> str:
    """A design file: the committed file's form, with the study's provenance in its comments and
    notes (table_notes of the committed file) above each table but [dev]."""
    notes = notes or {}

    def header(name: str) -> list[str]:
        return [f"# {c}" if c else "#" for c in notes.get(name, [])] + [f"[{name}]"]

    lines = [f"# Sizes of the {block_of(design).name}. w is one finger's width in um, l the length "
             f"in um, m the number",
             "# of fingers. Written by `make adopt` (tubas/study.py) from the sizing study's proposal:"]
    lines += [f"#   {p}" for p in provenance]
    lines += ["# docs/design.md gives the reasons for the topology; docs/sizing.md for the sizes."]
    for name, entry in design.items():
        if name not in ("dev", "study") and isinstance(entry, dict):
            lines += header(name) + [f"{k} = {toml_value(v)}" for k, v in entry.items()] + [""]
    lines.append("[dev]")
    for n, d in design["dev"].items():
        extra = "".join(f", {k} = {toml_value(v)}" for k, v in d.items()
                        if k not in ("w", "l", "m"))
        lines.append(f"{n:<3} = {{w = {d['w']:g}, l = {d['l']:g}, m = {int(d['m'])}{extra}}}")
    study = design.get("study", {})
    if study:
        lines += [""] + header("study")
        for k, v in study.items():
            if not isinstance(v, dict):
                lines.append(f"{k} = {json.dumps(v)}")
        for k, v in study.items():
            if isinstance(v, dict):
                lines += [""] + header(f"study.{k}")
                lines += [f"{row} = {toml_value(entry)}" for row, entry in v.items()]
    return "\n".join(lines) + "\n"


# ---- TABLES ------------------------------------------------------------------------------------

def proposal_table(trial, rows: list[Row], points: list[Point]) -> str:
    values = {tuple(k.split("|")): v for k, v in trial.user_attrs["values"].items()}
    names = [r.name for r in rows]
    lines = ["| point | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1)]
    for p in points:
        cells = []
        for r in rows:
            v = values.get((r.name, p.label))
            cells.append("" if v is None else f"{v:.4g}")
        lines.append(f"| {p.label} | " + " | ".join(cells) + " |")
    least = least_margins(trial, rows, points)
    lines.append("| least margin | " + " | ".join(least[r.name] for r in rows) + " |")
    return "\n".join(lines) + "\n"


def gate_area(values: dict[str, float], prefix: str) -> float:
    """W L m of one device of a matched group, um^2."""
    return values[f"{prefix}_w"] * values[f"{prefix}_l"] * values[f"{prefix}_m"]


def worst_text(row: Row, found: list[float]) -> str:
    """A row's worst value over the points: the least of a min row, the greatest of a max row,
    both ends of a window."""
    if row.min is not None and row.max is not None:
        return f"{min(found):.4g} to {max(found):.4g}"
    return f"{min(found) if row.min is not None else max(found):.4g}"


def worst_head(row: Row) -> str:
    if row.min is not None and row.max is not None:
        return row.name
    return f"{'least' if row.min is not None else 'greatest'} {row.name}"


def tradeoff_table(trials: list, block: Block, rows: list[Row], count: int = 8) -> str:
    """The complete trials with the least objective: the matched groups' area against the spread
    and the worst values of the rows [study.block] worst names (schematic values over the
    points). A study of another configuration may lack some of those rows; they are left out."""
    by_name = {r.name: r for r in rows}
    shown = [n for n in block.worst if n in by_name]
    done = [t for t in trials if t.values is not None and "spread" in t.user_attrs]
    done.sort(key=lambda t: (not feasible(t), t.values, t.number))
    head = (["trial", "meets every row"] + [f"{g} W L (um2)" for g in block.areas]
            + [f"{f} spread" for f in block.spread.figures]
            + [worst_head(by_name[n]) for n in shown])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for t in done[:count]:
        v: dict[str, list[float]] = {}
        for key, value in t.user_attrs["values"].items():
            v.setdefault(key.split("|")[0], []).append(value)
        sp = t.user_attrs["spread"]
        cells = ([str(t.number), "yes" if feasible(t) else "no"]
                 + [f"{gate_area(t.params, g):.0f}" for g in block.areas]
                 + [f"{sp[f][0]:.3f} to {sp[f][1]:.3f}" for f in block.spread.figures]
                 + [worst_text(by_name[n], v[n]) if n in v else "not run" for n in shown])
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def area_law(areas: list[float], sigmas: list[float]) -> tuple[float, float]:
    """Least-squares fit of log sigma = log k - b log area: (k, b); b is 0.5 for Pelgrom's law."""
    if len(areas) != len(sigmas) or len(areas) < 2 or min(areas + sigmas) <= 0:
        raise ValueError("the fit needs two or more positive pairs")
    xs, ys = [math.log(a) for a in areas], [math.log(s) for s in sigmas]
    mx, my = statistics.fmean(xs), statistics.fmean(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("the fit needs two areas or more")
    b = -sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return math.exp(my + b * mx), b


def spread_area_law(trials: list, block: Block) -> tuple[float, float, int]:
    """The first spread figure's sigma against the first matched group's gate area over the
    complete trials."""
    if not block.areas:
        raise ValueError("[study.block] names no matched group's area")
    figure, area = block.spread.figures[0], block.areas[0]
    done = [t for t in trials if t.values is not None and "spread" in t.user_attrs]
    areas = [gate_area(t.params, area) for t in done]
    sigmas = [(t.user_attrs["spread"][figure][1] - t.user_attrs["spread"][figure][0]) / 6
              for t in done]
    k, b = area_law(areas, sigmas)
    return k, b, len(done)


def least_margins(trial, rows: list[Row], points: list[Point]) -> dict[str, str]:
    """Each row's least margin over its points, as a share of the limit, with its point; a point
    that a screened-out trial never ran reads 'not run'."""
    out = {}
    values = trial.user_attrs.get("values", {})
    cons = violation_map(trial, rows, points)
    for r in rows:
        run = [(cons[(r.name, p.label)], p.label) for p in row_points(r, points)
               if f"{r.name}|{p.label}" in values]
        if not run:
            out[r.name] = "not run"
            continue
        worst = max(run)
        out[r.name] = f"{-100 * worst[0]:.1f} % at {worst[1]}"
    return out


def comparison_table(proposed, committed, rows: list[Row], points: list[Point]) -> str:
    """Least margin of every row for the proposal beside the committed design."""
    mine, theirs = least_margins(proposed, rows, points), least_margins(committed, rows, points)
    lines = [f"| row | trial {proposed.number} of the study | committed design |", "|---|---|---|"]
    lines += [f"| {r.name} | {mine[r.name]} | {theirs[r.name]} |" for r in rows]
    return "\n".join(lines) + "\n"


def front_table(front: list, block: Block, params: tuple[Param, ...], committed=None) -> str:
    """The front's designs, narrowest spread first, with the committed design's row below."""
    head = ([f"trial"] + [f"{f} mean -/+ 3 sigma" for f in block.spread.figures]
            + ["spread past the window", f"greatest {block.greatest}"]
            + [f"{g} W L (um2)" for g in block.areas] + list(block.shown))
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    def line(t, name: str) -> str:
        sp, (miss, greatest) = t.user_attrs["spread"], objectives(t)
        v = device_values(t.params, params)
        cells = ([name] + [f"{sp[f][0]:.3f} to {sp[f][1]:.3f}" for f in block.spread.figures]
                 + [f"{miss:.3f}", f"{greatest:.4g}"]
                 + [f"{gate_area(v, g):.0f}" for g in block.areas]
                 + [f"{v[p]:g}" for p in block.shown])
        return "| " + " | ".join(cells) + " |"

    lines += [line(t, str(t.number)) for t in front]
    if committed is not None:
        lines.append(line(committed, f"committed (trial {committed.number})"))
    return "\n".join(lines) + "\n"


def spread_drivers(trials: list, params: tuple[Param, ...]
                   ) -> list[tuple[str, float, float, float, float]]:
    """Each parameter's range over the feasible trials and its correlation with the spread past
    the window and with the second objective, strongest on the spread first; a parameter that
    stays put is left out. A correlation over the trials, not a derivative."""
    ok = [t for t in trials if t.values is not None and feasible(t)]
    if len(ok) < 3:
        raise ValueError(f"{len(ok)} feasible trials; a correlation needs three or more")
    figures = [objectives(t) for t in ok]
    out = []
    for p in params:
        xs = [p.value(t.params[p.name]) for t in ok]
        if min(xs) == max(xs):
            continue
        out.append((p.name, min(xs), max(xs),
                    statistics.correlation(xs, [f[0] for f in figures]),
                    statistics.correlation(xs, [f[1] for f in figures])))
    return sorted(out, key=lambda d: (-abs(d[3]), d[0]))


def drivers_table(trials: list, params: tuple[Param, ...], greatest: str) -> str:
    lines = [f"| parameter | range over the feasible trials | with the spread | with {greatest} |",
             "|---|---|---|---|"]
    lines += [f"| {n} | {lo:g} to {hi:g} | {c:+.2f} | {ci:+.2f} |"
              for n, lo, hi, c, ci in spread_drivers(trials, params)]
    return "\n".join(lines) + "\n"


# ---- THE PLOT ----------------------------------------------------------------------------------

def plot_front(trials: list, path: Path, caption: str, block: Block, committed=None,
               margin: float | None = None) -> Path:
    """The spread against the second objective: every feasible trial, the front, the proposal
    and the committed design, as a PNG, with the study's required margin of the second
    objective's row as a line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    front = pareto_front(trials)
    if not front:
        raise ValueError("no feasible trial, so no front to plot")
    ok = [t for t in trials if t.values is not None and feasible(t)]
    fig, ax = plt.subplots(figsize=(7.0, 4.8), dpi=100)
    ax.scatter([objectives(t)[1] for t in ok], [objectives(t)[0] for t in ok], s=14,
               color="0.65", label=f"feasible trials ({len(ok)})")
    ax.plot([objectives(t)[1] for t in front], [objectives(t)[0] for t in front], "o-",
            color="tab:blue", label=f"front ({len(front)})")
    ax.scatter([objectives(front[0])[1]], [objectives(front[0])[0]], s=120, facecolors="none",
               edgecolors="tab:green", linewidths=2, label=f"proposal (trial {front[0].number})")
    if committed is not None:
        ax.scatter([objectives(committed)[1]], [objectives(committed)[0]], marker="*", s=160,
                   color="tab:red", label=f"committed design (trial {committed.number})")
    if margin is not None:
        ax.axvline(margin, color="0.4", linestyle="--", linewidth=1,
                   label=f"{block.greatest} margin of the study ({margin:g})")
    ax.set_xlabel(f"greatest {block.greatest} over the points")
    ax.set_ylabel(f"mean -/+ 3 sigma of {' and '.join(block.spread.figures)} past the window\n"
                  f"(share of the window, the worse)")
    ax.grid(True, color="0.9")
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, caption, fontsize=7, wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


# ---- THE PROPOSAL ------------------------------------------------------------------------------

def rescored(trials: list, base: dict, rows: list[Row], points: list[Point]) -> list:
    """The trials with every whole trial's constraints worked out again from its schematic values
    under the guard bands and margins the design file holds now; a screened-out or failed trial
    is kept as it was (a tighter band keeps it infeasible). Copies; the storage is not touched."""
    guard, required = design_settings(base)
    keys = constraint_keys(rows, points)
    out = []
    for t in trials:
        stored = t.user_attrs.get("values", {})
        if t.values is None or t.user_attrs.get("screened") or "failed" in t.user_attrs \
                or not t.constraints:
            out.append(t)
            continue
        values = {tuple(k.split("|")): v for k, v in stored.items()}
        missing = [k for k in keys if k not in values]
        if missing:
            raise ValueError(f"trial {t.number} holds no value of {missing[0][0]} at {missing[0][1]}")
        cons = constraints(rows, points, values, guard, required)
        copy = deepcopy(t)
        copy.system_attrs = {**{k: v for k, v in t.system_attrs.items()
                                if not k.startswith("constraints:")},
                             **{f"constraints:{r} at {w}": c for (r, w), c in zip(keys, cons)}}
        out.append(copy)
    return out


def write_proposal(study, base: dict, rows: list[Row], points: list[Point], storage: str,
                   seed: int, out: Path, committed=None, plot: Path | None = None,
                   command: str = "make", misses: dict[int, str] | None = None) -> Path | None:
    """proposal.toml, proposal.md and proposal.json from the front's design of narrowest spread,
    and the plot of the front. With no feasible trial, proposal.md shows the trial of least
    summed violation, no proposal.toml is written, and None returns."""
    block, params = block_of(base), parameters(base)
    every = rescored(study.get_trials(deepcopy=False), base, rows, points)
    if committed is not None:
        committed = rescored([committed], base, rows, points)[0]
    # misses holds the kept rows' result of each feasible trial; one that misses leaves the front
    dropped = {n: m for n, m in (misses or {}).items() if m}
    trials = [t for t in every if t.number not in dropped]
    trial = best_trial(trials)
    if trial is None:
        raise ValueError(f"study {study.study_name} holds no complete trial")
    ok = feasible(trial)
    path = out / "proposal.toml"
    summary = out / "proposal.json"
    for old in (path, summary):
        old.unlink(missing_ok=True)
    spreads = trial.user_attrs.get("spread", {})
    spread_text = ", ".join(f"{f} {lo:.4f} to {hi:.4f}" for f, (lo, hi) in spreads.items())
    shown = storage.replace(f"sqlite:///{ROOT}/", "sqlite:///")
    front = pareto_front(trials)
    where = f"{block.spread.corner} {block.spread.vdd:g} V"
    if ok:
        design = apply(base, {p.name: trial.params[p.name] for p in params}, params)
        kept = " and the kept rows" if misses is not None else ""
        provenance = [f"study {study.study_name}, seed {seed}, trial {trial.number} of "
                      f"{len(every)}, storage {shown}; trials that meet every row{kept}: "
                      f"{sum(feasible(t) for t in trials)}, on the front: {len(front)}",
                      f"spread over the study's {len(block.spread.seeds)} samples at "
                      f"{block.spread.corner}: {spread_text}"]
        committed_file = design_path(block.cell)
        notes = table_notes(committed_file.read_text()) if committed_file.is_file() else {}
        path.write_text(design_text(design, provenance, notes))
        figures = {"study": study.study_name, "storage": shown, "trial": trial.number,
                   "objectives": list(objectives(trial)),
                   "committed": None if committed is None else
                   {"trial": committed.number, "feasible": feasible(committed),
                    "objectives": list(objectives(committed))}}
        summary.write_text(json.dumps(figures, indent=1) + "\n")
        head = f"Written by tubas/study.py (`{command}`) from trial {trial.number} of study " \
               f"{study.study_name}, the front's design of narrowest spread; do not edit."
    else:
        head = (f"Written by tubas/study.py (`{command}`) from study {study.study_name}; do not "
                f"edit. No trial of {len(every)} meets every binding row with its margins, so "
                f"there is no proposal; the table is trial {trial.number}, the one of least summed "
                f"violation ({trial_note(trial)}).")
    if misses is not None:
        kept = ", ".join(base.get("study", {}).get("keep", []))
        head += (f" The kept rows ({kept}) ran on the schematic for {len(misses)} feasible trials; "
                 f"{len(dropped)} missed one and left the front.")
    md = ["# Sizing proposal", "", head, "",
          "Schematic values on the study's continuous-model header. Margin is after the extraction "
          f"guard bands and required margins of design/{block.cell}.toml, as a share of the "
          f"limit.", "",
          proposal_table(trial, rows, points)]
    if spreads:
        md += ["", f"The spread over the study's mismatch samples at {where} (mean -/+ 3 "
                   f"sigma): {spread_text}."]
    if committed is not None:
        verdict = ""
        if ok and committed.number != trial.number:
            verdict = (" The committed design dominates the proposal, so it stays."
                       if dominates(objectives(committed), objectives(trial)) else
                       " The committed design does not dominate the proposal.")
        inside = any(t.number == committed.number and t.params == committed.params
                     for t in trials)
        owner = "this study" if inside else f"study {block.cell}-committed"
        md += ["", "## Beside the committed design", "",
               f"Least margin of each row over the points; the committed design is trial "
               f"{committed.number} of {owner}, run whole.{verdict}", "",
               comparison_table(trial, committed, rows, points)]
    if front:
        md += ["", "## The front", "",
               f"The feasible trials that no other feasible trial dominates in the spread and "
               f"the greatest {block.greatest}, {len(front)} of {sum(feasible(t) for t in trials)} "
               f"feasible and {len(every)} trials.", "",
               front_table(front, block, params, committed)]
        if plot is not None:
            caption = (f"Generated by `{command}` (tubas/study.py) from study {study.study_name} "
                       f"in {shown}, {len(every)} trials; do not edit.")
            margin = design_settings(base)[1].get(block.greatest, {}).get("max")
            plot_front(trials, plot, caption, block, committed, margin)
            md += ["", f"Plot: {plot}."]
        try:
            drivers = drivers_table(trials, params, block.greatest)
        except ValueError as e:
            drivers = f"No correlation: {e}.\n"
        md += ["", "## What moves the spread", "",
               f"Correlation of each parameter with the spread past the window and with the "
               f"greatest {block.greatest} over the feasible trials, strongest first; a "
               f"correlation, not a derivative.", "", drivers]
    md += ["", "## Trade-off of the best trials", "", tradeoff_table(trials, block, rows)]
    figure = block.spread.figures[0]
    try:
        low, high = block.spread.window
        if low is None or high is None:
            raise ValueError("the spread's window is open on one side")
        # the sigma that keeps mean -/+ 3 sigma inside the window at a centred mean
        window_sigma = (high - low) / 6
        k, b, n = spread_area_law(trials, block)
        law = f"{figure}'s sigma against the gate area A of each {block.areas[0]} device over " \
              f"{n} complete trials: {k:.3g} / A^{b:.2f} (A in um2)"
        if b < 0.1:
            # Over a narrow span of areas other parameters set the spread; no reach is drawn
            md += ["", f"{law}; with an exponent under 0.1 the area does not set the spread "
                       f"over these trials, so no area for the window is drawn from it."]
        else:
            md += ["", f"{law}; the window asks for sigma {window_sigma:.2g} or less at a "
                       f"centred mean, which this law reaches at A = "
                       f"{(k / window_sigma) ** (1 / b):.0f} um2."]
    except ValueError as e:
        md += ["", f"No area law for {figure}'s sigma: {e}."]
    (out / "proposal.md").write_text("\n".join(md) + "\n")
    return path if ok else None
