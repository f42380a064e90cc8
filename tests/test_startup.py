from pathlib import Path

import numpy as np
import pytest

from smashadc import runs, startup

CASES = Path(__file__).parent / "cases"
TS = runs.TS
time = np.linspace(0, 30e-6, 3001)


# CLOCK MEANS AND SETTLING
def test_clock_means_remove_the_switching_ripple():
    steps = np.arange(0, 20 * TS, TS / 40)
    ripple = 0.6 + 0.1 * np.sign(np.sin(2 * np.pi * steps / (TS / 2) + 0.3))
    assert np.allclose(startup.clock_means(steps, ripple), 0.6, atol=2e-3)


def test_clock_means_of_a_ramp_are_its_midpoints():
    means = startup.clock_means(time, time / TS)
    assert len(means) == int(30e-6 / TS)
    assert means[:3] == pytest.approx([0.5, 1.5, 2.5])


def test_clock_means_weight_uneven_steps_by_time():
    steps = np.array([0.0, 0.1, 1.0, 1.5, 2.0]) * TS
    wave = np.array([1.0, 1.0, 1.0, 3.0, 3.0])
    # First clock: flat at 1. Second: from 1 to 3 over half a clock, then flat at 3.
    assert startup.clock_means(steps, wave) == pytest.approx([1.0, 2.5])


def test_settle_of_a_ramp_to_its_final_value():
    means = np.minimum(np.arange(60) / 10, 1.0) * 0.6
    # The last mean outside 5% of 0.6 is 9/10 of it, in the clock that ends at 10 ts.
    assert startup.settle(means, 0.6) == pytest.approx(10 * TS)


def test_settle_of_an_overshoot_from_above():
    means = 0.6 + 0.2 * np.exp(-np.arange(60) / 4)
    last_outside = int(np.floor(4 * np.log(0.2 / 0.03)))
    assert startup.settle(means, 0.6) == pytest.approx((last_outside + 1) * TS)


def test_flat_node_settles_at_once():
    assert startup.settle(np.full(10, 0.35), 0.35) == 0.0


# THE COMMAND ON WHOLE FILES
INTENDED = {"vcm": 0.6, "xdut.ib_op1": 0.35, "xdut.ib_ota2": 0.30, "xdut.ib_q1": 0.38,
            "xdut.ib_q2": 0.36, "xdut.vbp_dac": 0.46, "xdut.vbn_dac": 0.47}


def write_table(path, columns):
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def write_runs(folder, finals=None, codes_move=True, ramp_log="run_clean.log", tau=2e-6):
    """Stage the op and ramp outputs: each node approaches finals[node] (default: its intended level)."""
    finals = {**INTENDED, **(finals or {})}
    op, ramp = folder / "staged" / "op", folder / "staged" / "ramp"
    op.mkdir(parents=True)
    ramp.mkdir(parents=True)
    write_table(op / "operating.txt", {"vcm": [INTENDED["vcm"]], **{name: [value] for name, value in INTENDED.items()}})

    steps = np.arange(0, 30e-6 + 1e-12, 20e-9)
    approach = 1 - np.exp(-steps / tau)
    ripple = 0.01 * np.sign(np.sin(2 * np.pi * steps / (TS / 2)))
    columns = {"time": steps, **{name: final * approach + ripple for name, final in finals.items() if name in INTENDED}}
    common = finals.get("u1_cm", 0.6)
    columns["xdut.u1p"], columns["xdut.u1n"] = common * approach + 0.1, common * approach - 0.1
    columns["xdut.u2p"], columns["xdut.u2n"] = 0.6 * approach - 0.05, 0.6 * approach + 0.05
    write_table(ramp / "startup.txt", columns)

    clock = np.floor(steps / TS).astype(int)
    running = codes_move & (steps > (runs.RESET_CYCLES + 0.75) * TS)
    write_table(ramp / "codes.txt", {
        "time": steps,
        "d1_hi": 1.2 * (running & (clock % 2 == 0)), "d1_lo": 1.2 * (running & (clock % 6 == 1)),
        "d2_hi": 1.2 * (running & (clock % 4 == 1)), "d2_lo": 1.2 * (running & (clock % 4 == 3)),
    })
    (op / "run.log").write_text((CASES / "run_clean.log").read_text())
    (ramp / "run.log").write_text((CASES / ramp_log).read_text())


class StagedNgspice:
    """Stands in for an ngspice run: copies the staged outputs of its folder and prints the staged log."""

    def __init__(self, args, cwd, stdout, stderr):
        for item in (Path(cwd).parent / "staged" / Path(cwd).name).iterdir():
            if item.name == "run.log":
                stdout.write(item.read_text())
            else:
                (Path(cwd) / item.name).write_text(item.read_text())

    def wait(self):
        return 0


@pytest.fixture
def command(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    planned = {}
    for name, outputs in (("op", ("operating.txt",)), ("ramp", ("startup.txt", "codes.txt"))):
        (tmp_path / name).mkdir()
        planned[tmp_path / name / "run.sp"] = outputs
    monkeypatch.setattr(startup, "decks", lambda folder, clock_on=True, shunt=False: planned)
    monkeypatch.setattr(runs.subprocess, "Popen", StagedNgspice)
    return tmp_path


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_clean_start_reads_its_settle_time(command, capsys):
    write_runs(command)
    assert startup.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["wrong_nodes"] == "0"
    # 5% of an exponential approach is three time constants, to the next clock edge.
    assert float(found["settle_us"]) == pytest.approx(6.0, abs=TS * 1e6)


def test_slow_start_reads_twice_the_time(command, capsys):
    write_runs(command, tau=4e-6)
    assert startup.main() == 0
    assert float(figures(capsys.readouterr().out)["settle_us"]) == pytest.approx(12.0, abs=TS * 1e6)


@pytest.mark.parametrize("finals", [{"xdut.ib_op1": 0.35 * 1.08}, {"xdut.vbn_dac": 0.47 * 0.9}, {"u1_cm": 0.66}])
def test_node_ending_away_from_its_level_is_wrong(command, capsys, finals):
    write_runs(command, finals)
    assert startup.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["wrong_nodes"] == "1"
    assert "settle_us" not in found


def test_codes_held_at_zero_fail(command, capsys):
    write_runs(command, codes_move=False)
    assert startup.main() == 1
    captured = capsys.readouterr()
    assert "holds" in captured.err
    assert "wrong_nodes" not in captured.out


def test_codes_held_by_a_wrong_level_still_report_it(command, capsys):
    write_runs(command, {"u1_cm": 0.3}, codes_move=False)
    assert startup.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["wrong_nodes"] == "1"
    assert "settle_us" not in found


def test_cosimulation_warning_fails(command):
    write_runs(command, ramp_log="run_cosim_missing.log")
    assert startup.main() == 1


def test_missing_operating_point_fails(command):
    write_runs(command)
    (command / "staged" / "op" / "operating.txt").unlink()
    assert startup.main() == 1


def test_short_ramp_fails(command):
    write_runs(command)
    staged = command / "staged" / "ramp" / "startup.txt"
    staged.write_text("\n".join(staged.read_text().splitlines()[:1000]) + "\n")
    assert startup.main() == 1


def test_held_clock_accepts_codes_that_never_move(command, capsys):
    write_runs(command, codes_move=False)
    assert startup.main(["--clock", "held"]) == 0
    assert figures(capsys.readouterr().out)["wrong_nodes"] == "0"


def test_failed_operating_point_is_retried_with_the_shunt(command, monkeypatch, capsys):
    # The first operating point stops; the retry with the shunt lands.
    write_runs(command)
    staged = command / "staged" / "op"
    good = {item.name: item.read_text() for item in staged.iterdir()}
    (staged / "operating.txt").unlink()
    (staged / "run.log").write_text((CASES / "run_stopped.log").read_text())
    planned = {command / "op" / "run.sp": ("operating.txt",), command / "ramp" / "run.sp": ("startup.txt", "codes.txt")}
    shunts = []

    def decks(folder, clock_on=True, shunt=False):
        shunts.append(shunt)
        if shunt:
            for name, text in good.items():
                (staged / name).write_text(text)
        return planned

    monkeypatch.setattr(startup, "decks", decks)
    assert startup.main() == 0
    assert shunts == [False, True]
    assert "wrong_nodes = 0" in capsys.readouterr().out


def stage_dead_bias(command, monkeypatch, retry_lands):
    """The first operating point lands with the bias off; the retry lands as staged if retry_lands."""
    write_runs(command)
    staged = command / "staged" / "op"
    good = (staged / "operating.txt").read_text()
    dead = {"vcm": [INTENDED["vcm"]], **{name: [value] for name, value in INTENDED.items()}}
    dead["xdut.ib_op1"] = [0.01]
    dead["xdut.vbp_dac"] = [1.19]
    write_table(staged / "operating.txt", dead)
    planned = {command / "op" / "run.sp": ("operating.txt",), command / "ramp" / "run.sp": ("startup.txt", "codes.txt")}
    shunts = []

    def decks(folder, clock_on=True, shunt=False):
        shunts.append(shunt)
        if shunt and retry_lands:
            (staged / "operating.txt").write_text(good)
        return planned

    monkeypatch.setattr(startup, "decks", decks)
    return shunts


def test_operating_point_with_the_bias_off_is_retried_with_the_shunt(command, monkeypatch, capsys):
    shunts = stage_dead_bias(command, monkeypatch, retry_lands=True)
    assert startup.main() == 0
    assert shunts == [False, True]
    assert "wrong_nodes = 0" in capsys.readouterr().out


def test_operating_point_with_the_bias_off_twice_fails(command, monkeypatch, capsys):
    shunts = stage_dead_bias(command, monkeypatch, retry_lands=False)
    assert startup.main() == 1
    assert shunts == [False, True]
    assert "no bias current at xdut.ib_op1, xdut.vbp_dac" in capsys.readouterr().err
