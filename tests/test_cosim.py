import re
import subprocess
from pathlib import Path

import pytest

from model import bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_path.sp"
SEQUENCER = ROOT / "build" / "seq2.vvp"
EVENT = re.compile(r"^\s*\S+\s+([01])s\s*$", re.MULTILINE)


def run(folder, sim_args=None, may_hang=False):
    """Run the deck in folder; the log and the PRE levels that the sequencer put out.

    Without its file d_cosim can leave ngspice waiting. Where that is the expected failure
    (may_hang) the log printed before the time-out is read; elsewhere a time-out fails.
    """
    if not SEQUENCER.is_file():
        pytest.fail(f"{SEQUENCER} is missing; build it with make rtl")
    text = DECK.read_text()
    if sim_args is not None:
        text = text.replace('sim_args=["./Sequencer.vvp"]', f'sim_args=["{sim_args}"]')
    (folder / "cosim_path.sp").write_text(text)
    try:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "cosim_path.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        log = result.stdout + result.stderr
    except subprocess.TimeoutExpired as expired:
        if not may_hang:
            pytest.fail("the d_cosim deck did not finish within 120 s")
        log = "".join(part.decode() if isinstance(part, bytes) else part
                      for part in (expired.stdout, expired.stderr) if part)
    events = folder / "pre.txt"
    return log, EVENT.findall(events.read_text()) if events.exists() else []


def test_capital_in_the_file_name_leaves_the_sequencer_without_ports(tmp_path):
    (tmp_path / "Sequencer.vvp").symlink_to(SEQUENCER)
    log, levels = run(tmp_path, may_hang=True)
    assert "./sequencer.vvp: Unable to open input file" in log
    assert "input counts: 4/0" in log
    assert "1" not in levels


def test_bench_link_runs_the_sequencer_from_a_path_with_capitals(tmp_path):
    clone = tmp_path / "Clone"
    (clone / "build").mkdir(parents=True)
    (clone / "build" / "seq2.vvp").symlink_to(SEQUENCER)
    folder = clone / "Run"
    folder.mkdir()
    log, levels = run(folder, bench.sequencer_link(str(folder), str(clone)))
    assert "mismatched" not in log
    assert levels[:3] == ["0", "1", "0"]


def test_bench_link_without_the_sequencer_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.sequencer_link(str(tmp_path), str(tmp_path))
