"""make release refuses while signoff/pending holds a row (design review DR5)."""
from pathlib import Path

from tubas.release import main, pending_rows


def test_comments_and_blanks_are_not_rows():
    assert pending_rows("# head\n\n   \n# more\n") == []


def test_one_row_refuses(tmp_path: Path):
    p = tmp_path / "pending"
    p.write_text("# comment\ndccii:spec:rxn  binding row not yet met\n")
    assert main(["release", str(p)]) == 1


def test_empty_list_allows(tmp_path: Path):
    p = tmp_path / "pending"
    p.write_text("# nothing open\n")
    assert main(["release", str(p)]) == 0


def test_missing_list_refuses(tmp_path: Path):
    assert main(["release", str(tmp_path / "nope")]) == 2


def test_project_list_refuses_now():
    assert main(["release", "signoff/pending"]) == 1
