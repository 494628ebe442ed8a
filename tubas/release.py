"""`make release`: refuses while signoff/pending holds a row (design review DR5).

Only rows kept as out of reach (analysis and three recorded attempts, out_of_reach in the
configuration) may stand at a release; signoff's --release run judges those, so this step refuses
any row at all and leaves the rest to `signoff run --release`.
"""
from __future__ import annotations

import sys
from pathlib import Path


def pending_rows(text: str) -> list[str]:
    """The open rows of a pending list: every line that is not blank and not a comment."""
    rows = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            rows.append(stripped)
    return rows


def main(argv: list[str]) -> int:
    path = Path(argv[1])
    if not path.is_file():
        print(f"release refused: {path} is missing", file=sys.stderr)
        return 2
    rows = pending_rows(path.read_text())
    if rows:
        print(f"release refused: {path} holds {len(rows)} open rows, first: {rows[0]}",
              file=sys.stderr)
        return 1
    print("release allowed: no open rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
