import os
import pwd
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import optuna
import pytest

from tubas.sizer import block, search
from tubas.netlist import load_design
from tubas.ngspice import ROOT

CASE = ROOT / "tests" / "cases" / "postgres"
OWNER = "postgres"      # the unprivileged account of Debian's postgresql package
POLLS = 3000            # looks at the study, 0.1 s apart, before the test gives up
WAIT_S = 900            # a worker that has not ended by then fails the test


def pg_bin() -> Path:
    found = sorted(Path("/usr/lib/postgresql").glob("*/bin/initdb"))
    assert found, "no initdb under /usr/lib/postgresql: install Debian's postgresql package"
    return found[-1].parent


def as_owner(cmd: list[str]) -> list[str]:
    """initdb and pg_ctl refuse root; CI runs as root, so they run as the package's account."""
    if os.geteuid() != 0:
        return cmd
    pwd.getpwnam(OWNER)  # KeyError: the account is missing
    return ["runuser", "-u", OWNER, "--"] + cmd


def run(cmd: list[str]) -> None:
    proc = subprocess.run(cmd, capture_output=True, text=True)
    assert proc.returncode == 0, f"{' '.join(cmd)}:\n{proc.stdout}\n{proc.stderr}"


@pytest.fixture
def server():
    """A server of its own: data folder and socket in one folder, no network address."""
    bin_dir = pg_bin()
    data = Path(tempfile.mkdtemp(prefix="tubas-pg-", dir="/tmp"))
    if os.geteuid() == 0:
        shutil.chown(data, OWNER, OWNER)
    started = False
    try:
        run(as_owner([str(bin_dir / "initdb"), "-D", str(data), "-A", "trust", "-U", "tubas",
                      "--no-sync"]))
        run(as_owner([str(bin_dir / "pg_ctl"), "-D", str(data), "-l", str(data / "server.log"),
                      "-o", f"-k {data} -c listen_addresses=''", "-w", "start"]))
        started = True
        run(as_owner([str(bin_dir / "createdb"), "-h", str(data), "-U", "tubas", "tubas"]))
        yield f"postgresql+psycopg2://tubas@/tubas?host={data}"
    finally:
        if started:
            subprocess.run(as_owner([str(bin_dir / "pg_ctl"), "-D", str(data), "-m", "immediate",
                                     "stop"]), capture_output=True)
        shutil.rmtree(data, ignore_errors=True)


def worker(storage: str, name: str, seed: int, trials: int, label: str, out: Path):
    return subprocess.Popen([sys.executable, str(CASE / "worker.py"), storage, name, str(seed),
                             str(trials), label, str(out)], cwd=ROOT, start_new_session=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def running_of(storage: str, name: str, label: str) -> list:
    import sqlalchemy.exc
    try:
        found = optuna.load_study(study_name=name, storage=storage)
    except KeyError:  # the study is not created yet
        return []
    except (sqlalchemy.exc.IntegrityError, sqlalchemy.exc.ProgrammingError):
        return []  # this look raced the workers to create Optuna's tables; look again
    return [t for t in found.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,))
            if t.user_attrs.get("worker") == label]


def test_two_workers_share_one_study_and_a_stopped_trial_counts_once_as_failed(server, tmp_path):
    name = "dccii-shared"
    a = worker(server, name, 1, 2, "a", tmp_path / "a")
    b = worker(server, name, 2, 2, "b", tmp_path / "b")
    try:
        for _ in range(POLLS):
            if running_of(server, name, "b") or b.poll() is not None:
                break
            time.sleep(0.1)
        assert b.poll() is None, f"worker b ended before it was stopped:\n{b.stdout.read()}"
        assert running_of(server, name, "b"), "worker b never started a trial"
        os.killpg(b.pid, signal.SIGKILL)  # its ngspice runs with it
        b.wait(timeout=WAIT_S)
        assert a.wait(timeout=WAIT_S) == 0, a.stdout.read()
        again = worker(server, name, 2, 2, "b", tmp_path / "b")
        assert again.wait(timeout=WAIT_S) == 0, again.stdout.read()
        said = again.stdout.read()
    finally:
        for p in (a, b):
            if p.poll() is None:
                os.killpg(p.pid, signal.SIGKILL)

    trials = optuna.load_study(study_name=name, storage=server).get_trials(deepcopy=False)
    states = {t.number: t.state for t in trials}
    assert sorted(states) == list(range(5)), states
    failed = [t for t in trials if t.state == optuna.trial.TrialState.FAIL]
    done = [t for t in trials if t.state == optuna.trial.TrialState.COMPLETE]
    assert len(failed) == 1 and failed[0].user_attrs["worker"] == "b"
    assert len(done) == 4
    assert sorted(t.user_attrs["worker"] for t in done) == ["a", "a", "b", "b"]
    assert f"trial {failed[0].number}: left running when worker b was stopped" in said

    # The same designs through SQLite give the same figures
    base = load_design(ROOT / "design" / "dccii.toml")
    designs = [block.apply(base, dict(t.params)) for t in done]
    twin, _, _ = search.run_study(f"sqlite:///{tmp_path / 'twin.db'}", "twin", "random", 0,
                                 len(designs), 2, designs, base, tmp_path / "twin", log=lambda *a, **k: None,
                                 config=CASE / "config.toml", screening=False, near_start=False)
    by_params = {tuple(sorted(t.params.items())): t for t in twin.get_trials(deepcopy=False)}
    for t in done:
        other = by_params[tuple(sorted(t.params.items()))]
        assert [f"{v:.4g}" for v in t.values] == [f"{v:.4g}" for v in other.values]
        mine, theirs = t.user_attrs["values"], other.user_attrs["values"]
        assert mine.keys() == theirs.keys()
        assert all(f"{mine[k]:.4g}" == f"{theirs[k]:.4g}" for k in mine)
