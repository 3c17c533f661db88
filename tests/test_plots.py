import numpy as np
import pytest

from measure import plots
from measure.waves import WaveError
from tests import synth


def corner_logs(tmp_path, bench, values, figure):
    for corner, value in values.items():
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"{figure} = {value}\nother = 1\n")
    return tmp_path


# FIGURE LOGS

def test_figures_read_back(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("d1_ns = 39.48\nbus_pf = 1.394\n")
    assert plots.read_figures(path) == {"d1_ns": 39.48, "bus_pf": 1.394}


@pytest.mark.parametrize("text", ["d1_ns = fast\n", "d1_ns 39\n", "error: no run\n", ""])
def test_garbled_figure_log_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(WaveError):
        plots.read_figures(path)


def test_missing_figure_log_fails(tmp_path):
    with pytest.raises(WaveError):
        plots.read_figures(tmp_path / "post.log")


# WORST CORNER

@pytest.mark.parametrize("values", [{"fast_hot": 39.5, "typ": 35.0}, {"fast_hot": 35.0, "typ": 39.5}])
def test_worst_settling_is_the_longest(tmp_path, values):
    root = corner_logs(tmp_path, "settle", values, "d1_ns")
    corner, value = plots.worst_corner(root / "settle", "d1_ns", max)
    assert value == 39.5
    assert corner == max(values, key=values.get)


@pytest.mark.parametrize("values", [{"slow_cold": 73.2, "typ": 80.5}, {"slow_cold": 80.5, "typ": 73.2}])
def test_worst_margin_is_the_smallest(tmp_path, values):
    root = corner_logs(tmp_path, "loop", values, "pm_deg")
    corner, value = plots.worst_corner(root / "loop", "pm_deg", min)
    assert value == 73.2
    assert corner == min(values, key=values.get)


def test_corner_without_the_figure_fails(tmp_path):
    root = corner_logs(tmp_path, "settle", {"typ": 35.0}, "step_mv")
    with pytest.raises(WaveError):
        plots.worst_corner(root / "settle", "d1_ns", max)


def test_empty_bench_folder_fails(tmp_path):
    (tmp_path / "settle").mkdir()
    with pytest.raises(WaveError):
        plots.worst_corner(tmp_path / "settle", "d1_ns", max)


# DATA

def test_transfer_recovers_gain_and_a_bowed_read(tmp_path):
    levels = [(1.0 - step, 1.0) for step in (0.0, 0.07, 0.14, 0.21, 0.28, 0.35)]
    bow = [0.0, 0.0, 0.0, 0.004, 0.0, 0.0]
    time, waves = synth.record(levels, gain=2.0, residual=bow)
    synth.write(tmp_path / "reads.dat", time, waves)
    x, y, slope, _, inl = plots.transfer_data(str(tmp_path))
    assert np.all(np.diff(x) > 0)
    assert slope == pytest.approx(2.0, rel=0.01)
    # the bowed read sits highest above the fit, at the fourth of the five used inputs
    assert int(np.argmax(inl)) == 2
    assert inl[2] > 0


def test_noise_breakdown_keeps_each_term(tmp_path):
    names = [name for name, _ in plots.NOISE_TERMS] + [f"amp_{g}_uv" for g in plots.AMPLIFIER_GROUPS]
    text = "".join(f"{name} = {index + 1}\n" for index, name in enumerate(names)) + "input_uv = 344\n"
    (tmp_path / "post.log").write_text(text)
    terms, groups, total = plots.noise_data(str(tmp_path))
    assert terms[0] == ("CS sampling", 1.0)
    assert terms[3] == ("D2 island reset", 4.0)
    assert groups[0] == ("pair", 6.0)
    assert total == 344.0


def test_noise_breakdown_without_a_term_fails(tmp_path):
    (tmp_path / "post.log").write_text("cs_sampling_uv = 97\ninput_uv = 344\n")
    with pytest.raises(WaveError):
        plots.noise_data(str(tmp_path))


def test_plot_writes_a_png(tmp_path):
    (tmp_path / "noise" / "typ").mkdir(parents=True)
    names = [name for name, _ in plots.NOISE_TERMS] + [f"amp_{g}_uv" for g in plots.AMPLIFIER_GROUPS]
    text = "".join(f"{name} = 10\n" for name in names) + "input_uv = 300\n"
    (tmp_path / "noise" / "typ" / "post.log").write_text(text)
    out = tmp_path / "noise.png"
    status = plots.main(["noise", "--run", str(tmp_path), "--label", "test", "--out", str(out)])
    assert status == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_a_missing_run_fails(tmp_path):
    status = plots.main(["loop", "--run", str(tmp_path), "--label", "test", "--out", str(tmp_path / "x.png")])
    assert status == 1
