"""`tubas STEP [options]`: one command for the sizing steps, each a module of its own."""
from __future__ import annotations

import sys


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    steps = {"gmid": "tubas.gmid", "check-model": "tubas.check_model", "start": "tubas.size",
             "size": "tubas.study"}
    if not args or args[0] not in steps:
        print(f"usage: tubas {{{','.join(steps)}}} [options]", file=sys.stderr)
        return 2
    module = __import__(steps[args[0]], fromlist=["main"])
    return module.main(args[1:])


if __name__ == "__main__":
    sys.exit(main())
