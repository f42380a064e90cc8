import importlib.util
import struct
from pathlib import Path

import matplotlib.figure
import pytest

from smashadc import dc, model

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_dc", ROOT / "scripts" / "plot_dc.py")
plot_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_dc)


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


@pytest.fixture
def saved(monkeypatch):
    """Titles and horizontal lines of every figure at the moment it is saved."""
    seen = []
    original = matplotlib.figure.Figure.savefig

    def savefig(self, path, *args, **kwargs):
        axes = self.axes[0]
        flat = [line.get_ydata()[0] for line in axes.get_lines() if len(set(line.get_ydata())) == 1]
        seen.append({"title": axes.get_title(), "flat": flat, "panels": len(self.axes)})
        return original(self, path, *args, **kwargs)

    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", savefig)
    return seen


# MODEL LEVEL SWEEP
SWEEP = {level: 70.0 + level / 2 for level in model.LEVELS_DBFS}
FIGURES = {
    "sndr_peak_db": 70.0,
    "sndr_peak_level_dbfs": 0.0,
    "sndr_m3_db": SWEEP[-3],
    "sfdr_dbc": 90.0,
    "dr_db": 76.0,
    "u1_peak_v": 0.4,
    "u2_peak_v": 0.2,
    **{model.level_name(level): sndr for level, sndr in SWEEP.items()},
}


def test_model_plot_shows_corner_and_limit(tmp_path, saved):
    path = tmp_path / "sndr.png"
    model.plot(FIGURES, {"corner": "slow_cold"}, path)
    assert png_size(path) == (640, 360)
    assert "slow_cold" in saved[0]["title"]
    assert model.sndr_limit() in saved[0]["flat"]


def test_model_plot_without_corner_says_so(tmp_path, saved):
    model.plot(FIGURES, {}, tmp_path / "sndr.png")
    assert "corner not given" in saved[0]["title"]


def test_plot_leaves_the_printed_figures_alone(tmp_path, monkeypatch, capsys):
    parameters = tmp_path / "parameters.json"
    parameters.write_text((ROOT / "tests" / "cases" / "model_parameters_tt.json").read_text())
    monkeypatch.setattr(model, "model_figures", lambda p, record: dict(FIGURES))

    def figure_lines(argv):
        assert model.main(argv) == 0
        return [line for line in capsys.readouterr().out.splitlines() if "took" not in line]

    plain = figure_lines(["--parameters", str(parameters)])
    plotted = figure_lines(["--parameters", str(parameters), "--plot", str(tmp_path / "sndr.png")])
    assert plotted == plain and "sndr_m20_db = 60.000" in plain
    assert png_size(tmp_path / "sndr.png") == (640, 360)


# DC TRANSFER
BOWED = {-0.5: -0.8, -0.25: -0.392, 0.0: 0.016, 0.25: 0.408, 0.5: 0.8}  # 1 % FS at mid-scale, 0.5 % at the quarters


def write_log(folder, means, model_means=None, extra=()):
    folder.mkdir(parents=True)
    lines = [f"mean_point{index} = {means[fraction]:.6f}" for index, fraction in enumerate(dc.POINTS)]
    if model_means:
        lines += [f"model_mean_point{index} = {model_means[fraction]:.6f}" for index, fraction in enumerate(dc.POINTS)]
    (folder / "command.log").write_text("\n".join([*lines, "offset_pct_fs = 1.0000", *extra]) + "\n")
    return folder


def test_error_from_the_end_point_line():
    assert plot_dc.line_error(BOWED) == pytest.approx([0, 0.5, 1.0, 0.5, 0], abs=1e-9)


def test_gain_and_offset_leave_no_line_error():
    straight = {fraction: 0.01 + 1.6 * 1.1 * fraction for fraction in dc.POINTS}
    assert plot_dc.line_error(straight) == pytest.approx([0] * 5, abs=1e-9)


def test_log_with_and_without_model(tmp_path):
    shifted = {fraction: mean + 0.0016 for fraction, mean in BOWED.items()}
    transistors, model_means = plot_dc.read_log(write_log(tmp_path / "tt", BOWED, shifted) / "command.log")
    assert transistors == pytest.approx(BOWED) and model_means == pytest.approx(shifted)
    assert plot_dc.model_difference(transistors, model_means) == pytest.approx([0.1] * 5)
    _, model_means = plot_dc.read_log(write_log(tmp_path / "slow_cold", BOWED) / "command.log")
    assert model_means == {}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\nmean_point3 = 0.408000\n", "\n"), "no line for mean_point3"),
    (lambda text: text.replace("model_mean_point0", "model_mean_pointx"), "cannot read"),
    (lambda text: text.replace("model_mean_point4 = 0.800000\n", ""), "no line for model_mean_point4"),
    (lambda text: text.replace("= 0.016000", "= nan"), "not a finite number"),
    (lambda text: text.replace("= 0.016000", "= 0.016O00"), "not a finite number"),
    (lambda text: text.replace("mean_point1 = -0.392000", "mean_point1 -0.392000"), "cannot read"),
    (lambda text: text + "mean_point2 = 0.016000\n", "given twice"),
    (lambda text: text + "mean_point5 = 0.9\n", "no DC point 5"),
    (lambda text: text + "error: the model gave no DC means: noise bench failed\n", "the run reported"),
    (lambda text: "", "no line for mean_point0"),
])
def test_bad_log_fails(tmp_path, edit, message):
    log = write_log(tmp_path / "tt", BOWED, BOWED) / "command.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(plot_dc.LogError, match=message):
        plot_dc.read_log(log)


def test_dc_plot_of_three_corners(tmp_path, saved, capsys):
    folders = [write_log(tmp_path / "tt", BOWED, BOWED), write_log(tmp_path / "slow_cold", BOWED),
               write_log(tmp_path / "fast_hot", BOWED)]
    path = tmp_path / "dc.png"
    assert plot_dc.main([*map(str, folders), str(path)]) == 0
    assert png_size(path) == (640, 360) and saved[0]["panels"] == 2
    output = capsys.readouterr().out
    assert "slow_cold: largest error from the end-point line 1.0000 % FS\n" in output
    assert "tt: largest error from the end-point line 1.0000 % FS, model off by up to 0.0000 % FS" in output


def test_dc_plot_without_model_has_one_panel(tmp_path, saved):
    assert plot_dc.main([str(write_log(tmp_path / "tt", BOWED)), str(tmp_path / "dc.png")]) == 0
    assert saved[0]["panels"] == 1


def test_dc_plot_fails_on_a_missing_log(tmp_path, capsys):
    folder = write_log(tmp_path / "tt", BOWED)
    path = tmp_path / "dc.png"
    assert plot_dc.main([str(folder), str(tmp_path / "fast_hot"), str(path)]) == 1
    assert "no such file" in capsys.readouterr().err and not path.exists()
