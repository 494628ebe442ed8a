#!/usr/bin/env python3
# Writes state.ic beside this file: every node of the all-pass filter's deck at fs -40 C high
# passives 1.62 V at res_xhigh_po's false point, R2's middle node near -2.4e9 V (docs/design.md,
# section 13.5). The operating point of the deck with the P mirror M21, M18 at four fingers lands
# there; tests/test_apf.py starts the committed filter from it. Run it again only to move the case
# on purpose, and say so in the commit.
import re
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from tubas.apf import corner_points  # noqa: E402
from tubas.netlist import includes  # noqa: E402
from tubas.ngspice import bench_body, run_ngspice, write_deck  # noqa: E402
from tubas.zpath import p_mirror_fingers  # noqa: E402

CORNER, VDD = "fs_cold_high", 1.62
NODE = re.compile(r"^(\S+) = (\S+)$")


def main() -> int:
    built = ROOT / "build" / "netlist"
    point = next(p for p in corner_points() if p.corner.name == CORNER and p.vdd == VDD)
    with tempfile.TemporaryDirectory() as tmp:
        folder = Path(tmp)
        for name in ("apf", "apf_lone", "bias"):
            (folder / f"{name}.spice").write_text((built / f"{name}.spice").read_text())
        (folder / "dccii.spice").write_text(p_mirror_fingers((built / "dccii.spice").read_text(), 4))
        top = bench_body("apf").split(".control")[0]
        top = top.replace(str(built / "apf_lone.spice"), str(folder / "apf_lone.spice"))
        body = (includes(folder / "apf.spice") + top
                + ".control\nset num_threads=1\nop\nprint all\n.endc\n.end\n")
        log = run_ngspice(write_deck(folder / "run", "apf false point", point.corner, point.vdd,
                                     body))
    nodes = {}
    for line in log.splitlines():
        m = NODE.match(line.strip())
        if m and "#" not in m.group(1) and "(" not in m.group(1) and not m.group(1).startswith("m."):
            nodes[m.group(1)] = float(m.group(2))
    if nodes.get("xdut.r2", 0.0) > -1e6:
        print(f"make_state: R2's middle node reads {nodes.get('xdut.r2')} V, not the false point",
              file=sys.stderr)
        return 1
    lines = [f".ic v({k})={v:.6g}" for k, v in nodes.items()]
    (HERE / "state.ic").write_text("* Written by make_state.py beside this file; do not edit.\n"
                                   + "\n".join(lines) + "\n")
    print(f"wrote {HERE / 'state.ic'}: {len(lines)} nodes, R2's middle node {nodes['xdut.r2']:.3g} V, "
          f"xn {nodes['xdut.xn']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
