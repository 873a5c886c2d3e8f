"""Loop-gain measurement tests."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bantos import loopgain, raw

CASES = Path(__file__).parent / "cases"


def simulate(tmp_path, text=None):
    deck = tmp_path / "loop_two_pole.sp"
    deck.write_text(text or (CASES / "loop_two_pole.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    return tmp_path / "loop_two_pole.raw"


def analytic():
    """Crossover and margin of T = 500 / ((1 + jf/1 kHz)(1 + jf/1 MHz))."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 500 / math.sqrt((1 + (middle / 1e3) ** 2) * (1 + (middle / 1e6) ** 2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / 1e3)) - math.degrees(math.atan(low / 1e6))


def test_two_pole_loop(tmp_path):
    plots = raw.read(simulate(tmp_path))
    phase, crossover, gain = loopgain.margin(loopgain.loop_gain(plots[0], plots[1], "inm", "vprobe"))
    expected_crossover, expected_phase = analytic()
    assert gain == pytest.approx(20 * math.log10(500), abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert phase == pytest.approx(expected_phase, abs=0.5)


def test_positive_feedback_is_refused(tmp_path):
    text = (CASES / "loop_two_pole.sp").read_text().replace("e1 n1 0 in inm 1000", "e1 n1 0 inm in 1000")
    plots = raw.read(simulate(tmp_path, text))
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margin(loopgain.loop_gain(plots[0], plots[1], "inm", "vprobe"))


def test_command_prints_figures(tmp_path):
    path = simulate(tmp_path)
    done = subprocess.run([sys.executable, "-m", "bantos.loopgain", str(path), "--loop", "test:inm:vprobe"],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 0
    assert "test_pm_deg = 65.6" in done.stdout


@pytest.mark.parametrize("loops", [["test:inm:vprobe", "other:inm:vprobe"], ["test:vg:vprobe"], ["test:inm:vother"]])
def test_wrong_loops_fail(tmp_path, loops):
    path = simulate(tmp_path)
    done = subprocess.run([sys.executable, "-m", "bantos.loopgain", str(path), *[f"--loop={loop}" for loop in loops]],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode != 0 and "_pm_deg" not in done.stdout


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")
    path = simulate(tmp_path)
    (tmp_path / "cut.raw").write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")
