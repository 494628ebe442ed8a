"""`tubas STEP [options]`: one command for the sizing steps, each a module of its own."""
from __future__ import annotations

import sys

STEPS = {"gmid": "tubas.gmid", "check-model": "tubas.check_model", "size": "tubas.study"}


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args or args[0] not in STEPS:
        print(f"usage: tubas {{{','.join(STEPS)}}} [options]; tubas size --start | run | "
              f"benchmark | propose | adopt", file=sys.stderr)
        return 2
    module = STEPS[args[0]]
    # `tubas size --start` is the gm/ID start; every other `tubas size` command is the study's
    if args[0] == "size" and "--start" in args[1:2]:
        module = "tubas.size"
    return __import__(module, fromlist=["main"]).main(args[1:])


if __name__ == "__main__":
    sys.exit(main())
