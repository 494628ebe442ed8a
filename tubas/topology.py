"""Topology study of the conveyor at 1.8 V (docs/design.md, section 2).

Runs one study deck per candidate and corner point: the operating point (supply and bias current,
Vx - Vy, every device's saturation margin |Vds| - Vdsat), the x-port resistance with the xn
feedback device at its width and at a tenth of it, the current transfers and their bandwidth, the
z-port resistance and the DC copy gain of each path to z. Writes build/study/topology.md.
"""
from __future__ import annotations

import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tubas.header import CORNERS, SUPPLIES, model_header, spiceinit
from tubas.netlist import includes

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$", re.M)

# BIAS: the candidates take theirs from the bench model into their ibias port, sensed by Vib; the
# committed design holds the bias cell, which starts as in the benches (no gmin stepping, e1 and n2
# near 0.6 V), and its bias current is M5's.
MODEL_BIAS = """.include {model}
Xb ibx vdd 0 bias_model
Vib ibx ib 0
Xd y xpp xnp z ib vdd 0 dccii
"""
OWN_BIAS = """Xd y xpp xnp z vdd 0 dccii
.option gminsteps=0
.nodeset v(xd.xbias.e1)=0.6 v(xd.xbias.n2)=0.6
"""

DECK = """topology study {cand} {corner} {vdd}
{header}
{includes}Vdd vdd 0 {{vdd}}
Vy y 0 {{vcm}} ac 0
{bias}Vmp xp xpp 0
Vmn xn xnp 0
Vmz z zp 0
Rz zp zl 1k
Vz zl 0 {{vcm}}
Rxn xn xnl 10k
Rxp xp xpl 10k
Vxnl xnl 0 {{vcm}}
Vxpl xpl 0 {{vcm}}
Ixn 0 xn dc 0 ac 0
Ixp 0 xp dc 0 ac 0
Iz 0 z dc 0 ac 0
.control
set num_threads=1
op
let idd=-i(vdd)*1e6
let ib={ib}
let dxy=(v(xp)-v(y))*1e3
echo "fig idd $&idd"
echo "fig ibias $&ib"
echo "fig dxy $&dxy"
{margins}
{copies}
alter ixn acmag=1
ac dec 20 1e5 1e10
meas ac rxn find vm(xn) at=1e6
let g=i(vmz)/i(vmn)
meas ac an find vr(g) at=1e6
let gm=mag(g)
meas ac g1 find gm at=1e6
let gn=gm/g1
meas ac bwn when gn=0.7071 fall=1
echo "fig rxn $&rxn"
echo "fig alpha_n $&an"
echo "fig bw_n $&bwn"
alter ixn acmag=0
alter ixp acmag=1
ac dec 20 1e5 1e10
meas ac rxp find vm(xp) at=1e6
let g=-i(vmz)/i(vmp)
meas ac ap find vr(g) at=1e6
let gm=mag(g)
meas ac g1 find gm at=1e6
let gn=gm/g1
meas ac bwp when gn=0.7071 fall=1
echo "fig rxp $&rxp"
echo "fig alpha_p $&ap"
echo "fig bw_p $&bwp"
alter ixp acmag=0
alter rz r=1e12
alter iz acmag=1
ac lin 1 1e6 1e6
let rzv=vm(z)/1e3
echo "fig rz $&rzv"
.endc
.end
"""


def devices(netlist: str) -> list[tuple[str, str, str]]:
    """(name, model, d g s b) of each MOS line of a candidate's subcircuit."""
    return [(m[0], m[5], " ".join(m[1:5])) for m in DEVICE.findall(netlist)]


def ref(name: str, model: str, param: str) -> str:
    return f"@m.xd.x{name.lower()}.m{model}[{param}]"


def subckt_ports(netlist: str) -> list[str]:
    """The ports of the netlist's dccii subcircuit, in order."""
    line = re.search(r"^\.subckt\s+dccii\s+(.*)$", netlist, re.M | re.I)
    if line is None:
        raise ValueError("no .subckt dccii")
    return line.group(1).split()


def study_deck(cand: str, dut: Path, corner: str, vdd: float, beside: Path | None = None) -> str:
    """The study deck of one candidate at one corner point; a conveyor that instantiates the bias
    cell finds its netlist in beside (the candidate's own folder when not given)."""
    text = dut.read_text()
    devs = devices(text)
    margins = []
    for name, model, pins in devs:
        d, _, src, _ = pins.split()
        if d == src or d == pins.split()[1]:
            continue  # a gate capacitor or a diode-connected device has no saturation to lose
        vds, vdsat = ref(name, model, "vds"), ref(name, model, "vdsat")
        margins.append(f"let sm=(abs({vds})-abs({vdsat}))*1e3\necho \"sat {name} $&sm\"")
    names = {n: m for n, m, _ in devs}
    copies = []
    # copy gain of each path to z: output device current over the sensing device's current
    for label, out, inp in (("copy_p", "M20", "M19"), ("copy_n", "M18", "M12")):
        if out in names and inp in names:
            copies.append(f"let cg=(abs({ref(out, names[out], 'id')})/abs({ref(inp, names[inp], 'id')})-1)*100"
                          f"\necho \"fig {label} $&cg\"")
    if "ibias" in subckt_ports(text):
        cells = f".include {dut}\n"
        bias = MODEL_BIAS.format(model=ROOT / "benches" / "bias_model.sp")
        ib = "i(vib)*1e6"
    else:
        cells = includes(dut, beside=beside or dut.parent)
        bias = OWN_BIAS
        ib = f"abs({ref('M5', names['M5'], 'id')})*1e6"
    return DECK.format(cand=cand, corner=corner, vdd=vdd,
                       header=model_header(CORNERS[corner], vdd), includes=cells, bias=bias, ib=ib,
                       margins="\n".join(margins), copies="\n".join(copies))


def tenth_of(netlist: str, device: str) -> str:
    """The netlist with one device's finger width cut to a tenth (the named fault's condition)."""
    def cut(m: re.Match) -> str:
        return f"{m[1]}w={float(m[2]) / 10:g}"
    pat = re.compile(rf"^(X{device}\s.*?)w=\{{?([\w.]+)\}}?", re.M)
    line = pat.search(netlist)
    if line is None:
        raise ValueError(f"no device {device}")
    width = line[2]
    if not re.fullmatch(r"[0-9.eE+-]+", width):
        params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", netlist))
        width = params[width]
    start, end = line.span()
    return netlist[:start] + f"{line[1]}w={float(width) / 10:g}" + netlist[end:]


def run_point(cand: str, dut: Path, corner: str, vdd: float, beside: Path | None = None) -> dict:
    with tempfile.TemporaryDirectory(prefix="tubas-topo-") as tmp:
        run = Path(tmp)
        (run / ".spiceinit").write_text(spiceinit())
        (run / "deck.sp").write_text(study_deck(cand, dut, corner, vdd, beside))
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=600).stdout
    figs: dict = {"sat": {}}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "fig":
            figs[parts[1]] = float(parts[2])
        elif len(parts) == 3 and parts[0] == "sat":
            figs["sat"][parts[1]] = float(parts[2])
    for key in ("idd", "rxn", "rxp", "alpha_n", "alpha_p"):
        if key not in figs:
            raise RuntimeError(f"{cand} {corner} {vdd}: no {key} in ngspice output")
    return figs


def study(cands: dict[str, Path], out: Path) -> None:
    points = [(c, v) for c in CORNERS for v in SUPPLIES]
    jobs = []
    with ThreadPoolExecutor(max_workers=3) as pool:
        for cand, dut in cands.items():
            tenth = (out.parent / f"{cand}_m12_tenth.sp").resolve()
            tenth.write_text(tenth_of(dut.read_text(), "M12"))
            for c, v in points:
                jobs.append((cand, c, v, pool.submit(run_point, cand, dut, c, v),
                             pool.submit(run_point, cand, tenth, c, v, dut.parent)))
        rows = [(cand, c, v, a.result(), b.result()) for cand, c, v, a, b in jobs]
    lines = ["# Topology study, nine points per candidate (generated by `make topology`)", "",
             "| cand | corner | vdd | Ibias uA | idd uA | Vx-Vy mV | Rxn ohm | Rxn at M12 W/10 | Rxp ohm "
             "| alpha_p | alpha_n | bw_p MHz | bw_n MHz | Rz kohm | copy_p % | copy_n % | least sat. margin mV |",
             "|" + "---|" * 17]
    for cand, c, v, f, t in rows:
        worst = min(f["sat"].items(), key=lambda kv: kv[1]) if f["sat"] else ("-", float("nan"))
        lines.append(
            f"| {cand} | {c} | {v} | {f.get('ibias', float('nan')):.2f} | {f['idd']:.0f} | {f['dxy']:.1f} "
            f"| {f['rxn']:.0f} | {t['rxn']:.0f} | {f['rxp']:.0f} | {f['alpha_p']:.3f} "
            f"| {f['alpha_n']:.3f} | {f.get('bw_p', float('nan')) / 1e6:.0f} "
            f"| {f.get('bw_n', float('nan')) / 1e6:.0f} | {f.get('rz', float('nan')):.0f} "
            f"| {f.get('copy_p', float('nan')):.2f} | {f.get('copy_n', float('nan')):.2f} "
            f"| {worst[0]} {worst[1]:.0f} |")
    lines += ["", "Saturation margin |Vds| - Vdsat (mV) of every device, least over the nine points:", ""]
    for cand in cands:
        sats: dict[str, tuple[float, str]] = {}
        for cc, c, v, f, _ in rows:
            if cc != cand:
                continue
            for dev, m in f["sat"].items():
                if dev not in sats or m < sats[dev][0]:
                    sats[dev] = (m, f"{c} {v}")
        cells = ", ".join(f"{d} {m:.0f} ({p})" for d, (m, p) in sorted(sats.items(), key=lambda kv: kv[1][0]))
        lines.append(f"- {cand}: {cells}")
    out.write_text("\n".join(lines) + "\n")
    print(out.read_text())


def main(argv: list[str]) -> int:
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    cands = {Path(p).stem: Path(p).resolve() for p in argv[2:]}
    study(cands, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
