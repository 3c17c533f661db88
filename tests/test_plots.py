import math

import numpy as np
import pytest

from measure import plots
from measure.waves import WaveError
from tests import synth, test_noise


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


# NOISE DENSITY

def density_run(tmp_path, corner="typ", input_uv=300.0):
    folder = tmp_path / "noise" / corner
    folder.mkdir(parents=True)
    # pair 10 nV/rtHz, switches 20 nV/rtHz, a bench resistor 5 nV/rtHz
    test_noise.record(folder, {test_noise.generator("x0", "idid"): test_noise.white(10e-9),
                               test_noise.generator("x7", "idid", "nsg13_hv_nmos"): test_noise.white(20e-9),
                               "onoise_rcolumn_thermal": test_noise.white(5e-9)})
    for netlist in ("cells.spice", "schematic.spice"):
        text = (folder / netlist).read_text()
        (folder / netlist).write_text(text.replace(".subckt core ", ".subckt dts_core "))
    frequency = test_noise.SWEEP
    # a charge on the islands gives 1 / 300 fF up to 10 MHz, then falls
    response = (1 / 300e-15) / np.sqrt(1 + (frequency / 1e7) ** 2)
    rows = "".join(f"{f:.7e} {r:.7e}\n" for f, r in zip(frequency, response))
    (folder / "transfer.dat").write_text("frequency transfer\n" + rows)
    (folder / "post.log").write_text(f"input_uv = {input_uv}\nstrobe_gap_ns = 140\n")
    return folder


def test_density_by_group(tmp_path):
    folder = density_run(tmp_path)
    frequency, total, groups, response_frequency, response, gap = plots.density_data(
        str(folder), str(folder / "schematic.spice"))
    assert np.allclose(total, math.sqrt(100 + 400 + 25) * 1e-9)
    assert np.allclose(groups["pair"], 10e-9)
    assert np.allclose(groups["switches"], 20e-9)
    assert np.allclose(groups["other"], 5e-9, rtol=1e-6)
    assert np.allclose(groups["sinks"], 0.0)
    assert response[0] == pytest.approx(1 / 300e-15, rel=1e-6)
    assert response_frequency[-1] == pytest.approx(1e11)
    assert gap == pytest.approx(140e-9)


@pytest.mark.parametrize("lost", ["transfer.dat", "slot.raw", "post.log"])
def test_density_without_a_record_fails(tmp_path, lost):
    folder = density_run(tmp_path)
    (folder / lost).unlink()
    with pytest.raises(WaveError):
        plots.density_data(str(folder), str(folder / "schematic.spice"))


def test_density_without_the_gap_fails(tmp_path):
    folder = density_run(tmp_path)
    (folder / "post.log").write_text("input_uv = 300\n")
    with pytest.raises(WaveError):
        plots.density_data(str(folder), str(folder / "schematic.spice"))


def test_density_plot_names_its_run_and_worst_corner(tmp_path, capsys):
    density_run(tmp_path, "typ", 290.0)
    folder = density_run(tmp_path, "fast_hot", 310.0)
    out = tmp_path / "noise_density.png"
    status = plots.main(["density", "--run", str(tmp_path), "--label", "test run", "--out", str(out),
                         "--schematic", str(folder / "schematic.spice")])
    assert status == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "fast_hot" in capsys.readouterr().out
