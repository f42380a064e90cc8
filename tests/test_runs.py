"""run_all: the limit on runs at a time, and a failed run among several."""

from pathlib import Path

import pytest

from smashadc import runs

CASES = Path(__file__).parent / "cases"


class FakeNgspice:
    """Stands in for an ngspice process: copies a log into place and writes codes.txt."""

    active = 0
    most = 0
    started = []

    def __init__(self, argv, cwd, stdout, stderr):
        folder = Path(cwd)
        FakeNgspice.active += 1
        FakeNgspice.most = max(FakeNgspice.most, FakeNgspice.active)
        FakeNgspice.started.append(folder.name)
        self.folder = folder

    def wait(self):
        log = "run_stopped.log" if self.folder.name == "stops" else "run_clean.log"
        (self.folder / "run.log").write_text((CASES / log).read_text())
        (self.folder / "codes.txt").write_text("0\n")
        FakeNgspice.active -= 1
        return 0


@pytest.fixture
def decks(tmp_path, monkeypatch):
    FakeNgspice.active = FakeNgspice.most = 0
    FakeNgspice.started = []
    monkeypatch.setattr(runs.subprocess, "Popen", FakeNgspice)
    paths = []
    for name in ("p0", "p1", "p2", "p3", "p4"):
        (tmp_path / name).mkdir()
        paths.append(tmp_path / name / "run.sp")
    return paths


@pytest.mark.parametrize("jobs, most", [(None, 5), (1, 1), (2, 2)])
def test_jobs_bound_the_runs_at_a_time(decks, jobs, most):
    runs.run_all(decks, jobs=jobs)
    assert FakeNgspice.most == most
    assert FakeNgspice.started == ["p0", "p1", "p2", "p3", "p4"]


def test_a_stopped_run_fails_the_set_after_all_have_run(decks, tmp_path):
    stopped = tmp_path / "stops"
    stopped.mkdir()
    with pytest.raises(runs.RunError, match="stops"):
        runs.run_all([*decks[:2], stopped / "run.sp", *decks[2:]], jobs=1)
    assert len(FakeNgspice.started) == 6
