from __future__ import annotations

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tubas.header import SUPPLIES, Corner, config_corners
from tubas.netlist import includes
from tubas.ngspice import CONFIG, ROOT, parse_figures, run_ngspice, write_deck
from tubas.screen import crossing_points as screen_points

LIMIT_DEG = 48.0  # design review DR14: a damping ratio of about 0.46
# port: (follower, its drain net, probe node). The loop runs from the gate node through the feedback
# device, x and the follower back to the follower's drain, where the probe breaks it.
BREAKS = {"p": ("M15", "dp", "fp"), "n": ("M4", "dn", "fn")}
OUT = ROOT / "build" / "loop"

# BENCH: the xstep bench's loads, the rated 0.2 pF and 10 kohm on each x port. The reference
# inside the conveyor starts as in the benches: no gmin stepping, e1 and n2 near 0.6 V.
BENCH = """{includes}Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm cm 0 {{vcm}}
Vy y 0 {{vcm}}
Rxp xp cm 10k
Rxn xn cm 10k
Cxp xp cm 0.2p
Cxn xn cm 0.2p
Rz z cm 1k
Xdut y xp xn z vdd vss dccii
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.control
set num_threads=1
{ports}
.endc
.end
"""

# Middlebrook: Tv = -v(probe)/v(gate node) with the series source driven; Ti = -i(probe)/i(gate
# node) with the current source driven; T = (Tv Ti - 1)/(Tv + Ti + 2). The margin is taken at the
# first fall of |T| through 1, against the phase at the sweep's first point.
# T is formed with both sides times v(gate node), so nothing divides by it: behind an ideal
# follower that node reads exactly 0 under KLU, and 3e-10 V under the default solver.
PORT = """* PORT {port}
alter @v.xdut.vloop{port}[acmag]=1
alter @i.xdut.iloop{port}[acmag]=0
ac dec 40 1k 10g
let vf_{port} = v(xdut.{probe})
let vd_{port} = v(xdut.{node})
alter @v.xdut.vloop{port}[acmag]=0
alter @i.xdut.iloop{port}[acmag]=1
ac dec 40 1k 10g
let ti_{port} = -i(v.xdut.vloop{port})/(i(v.xdut.vloop{port}) + 1)
let t_{port} = (-{volt}.vf_{port}*ti_{port} - {volt}.vd_{port})/(-{volt}.vf_{port} + (ti_{port} + 2)*{volt}.vd_{port})
let tmag_{port} = mag(t_{port})
let tph_{port} = 180/pi*cph(t_{port})
let t0_{port} = real(t_{port}[0])
meas ac fc_{port} when tmag_{port}=1 fall=1
meas ac ph_{port} find tph_{port} at=$&fc_{port}
let pm_{port} = 180 + ph_{port} - tph_{port}[0]
let fcm_{port} = fc_{port}/1e6
print t0_{port} pm_{port} fcm_{port}
alter @i.xdut.iloop{port}[acmag]=0
"""


def broken_netlist(text: str, cell: str = "dccii") -> str:
    """The cell with each follower's drain on its probe node and the two probe sources added."""
    for port, (follower, node, probe) in BREAKS.items():
        pat = re.compile(rf"^(X{follower}\s+){node}(\s)", re.M)
        if len(pat.findall(text)) != 1:
            raise ValueError(f"no single line of {follower} with its drain on {node}")
        text = pat.sub(rf"\g<1>{probe}\g<2>", text)
        probes = (f"Vloop{port} {probe} {node} dc 0 ac 0\n"
                  f"Iloop{port} 0 {node} dc 0 ac 0\n")
        end = re.compile(rf"^\.ends\s+{cell}\s*$", re.M | re.I)
        if not end.search(text):
            raise ValueError(f"no .ends {cell}")
        text = end.sub(lambda m: probes + m.group(0), text, count=1)
    return text


def control(ports: list[str]) -> str:
    """The control lines for the ports in order; each port takes two ac runs."""
    blocks = []
    for k, port in enumerate(ports):
        _, node, probe = BREAKS[port]
        blocks.append(PORT.format(port=port, node=node, probe=probe, volt=f"ac{2 * k + 1}"))
    return "\n".join(blocks)


@dataclass(frozen=True)
class Margin:
    where: str
    port: str
    pm: float       # deg
    fc: float       # MHz
    t0: float       # loop gain at 1 kHz

    @property
    def met(self) -> bool:
        return self.t0 > 0 and self.pm >= LIMIT_DEG


def run_point(cell_text: str, corner: Corner, vdd: float, folder: Path,
              beside: Path = ROOT / "build" / "netlist") -> list[Margin]:
    """Both ports' margins at one corner point; a failed run or a missing figure raises. The
    cells that the conveyor instantiates are taken from the folder beside."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "broken.spice"
    cell.write_text(broken_netlist(cell_text))
    body = BENCH.format(includes=includes(cell, beside=beside), ports=control(list(BREAKS)))
    deck = write_deck(folder, f"loop {corner.name} {vdd:g}", corner, vdd, body)
    figs = parse_figures(run_ngspice(deck), [f"{k}_{p}" for p in BREAKS for k in ("t0", "pm", "fcm")])
    where = f"{corner.name} vdd={vdd:g}"
    return [Margin(where, p, figs[f"pm_{p}"], figs[f"fcm_{p}"], figs[f"t0_{p}"]) for p in BREAKS]


def least(margins: list[Margin]) -> Margin:
    """The least margin; a loop with no positive gain at 1 kHz counts first."""
    if not margins:
        raise ValueError("no margins to judge")
    return min(margins, key=lambda m: (m.t0 > 0, m.pm))


def crossing_points() -> list[tuple[Corner, float]]:
    """The screening run's 40 crossing points and tt 27 C 1.8 V."""
    points = [(p.header_corner, p.vdd) for p in screen_points()]
    return points + [(Corner("tt", "tt", 27.0), 1.8)]


def main(argv: list[str]) -> int:
    args = [a for a in argv[1:] if a != "--crossings"]
    cell = Path(args[0]) if args else ROOT / "build" / "netlist" / "dccii.spice"
    text = cell.read_text()
    if "--crossings" in argv:
        points = crossing_points()
    else:
        points = [(c, v) for c in config_corners(CONFIG) for v in SUPPLIES]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = [pool.submit(run_point, text, c, v, OUT / f"{c.name}_{v:g}", cell.parent)
                   for c, v in points]
        margins = [m for f in futures for m in f.result()]
    lines = ["| corner point | port | loop gain at 1 kHz | crossover MHz | phase margin deg |",
             "|---|---|---|---|---|"]
    lines += [f"| {m.where} | x{m.port} | {m.t0:.1f} | {m.fc:.0f} | {m.pm:.1f} |" for m in margins]
    worst = least(margins)
    verdict = "PASS" if worst.met else "FAIL"
    lines.append("")
    lines.append(f"check-loop: least phase margin {worst.pm:.1f} deg at x{worst.port}, {worst.where} "
                 f"(limit {LIMIT_DEG:g} deg): {verdict}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "loop.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst.met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
