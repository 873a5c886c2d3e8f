"""Verilog-A model tests: compiled with OpenVAF and run in ngspice."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from bantos.model_bench import fit_wake

MODEL = Path(__file__).resolve().parent.parent / "model" / "bantos.va"
CARD = (".model sensor bantos ptat_gain=6e-3 ptat_offset=0 ptat_curvature=1e-6 trim_step=1.25e-3 line_sens=2e-3 "
        "rest_ratio=0.5 rout=1k idd_run=100u idd_run_slope=10u idd_pd=3u tau_wake=1u")
CIRCUIT = """\
vvddh vddh 0 3.3
vvddl vddl 0 1.8
vpd pd 0 {pd}
{trim}
iload vout 0 0
n1 vddh vddl 0 pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout sensor
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "bantos.osdi"
    print(f"model: compiling {MODEL.name}")
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(target)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


def trim_lines(code):
    return "\n".join(f"vt{bit} trim{bit} 0 {1.8 * ((code >> bit) & 1):g}" for bit in range(7))


def simulate(osdi, control, pd="0", code=64):
    deck = (f"* model test\n{CARD}\n" + CIRCUIT.format(pd=pd, trim=trim_lines(code))
            + f".control\nset num_threads=1\npre_osdi {osdi}\n{control}\n.endc\n.end\n")
    path = osdi.parent / "test.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=osdi.parent, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log
    return {name: float(number) for name, number in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log)}


def test_output_at_27c_and_midscale(osdi):
    values = simulate(osdi, "option temp=27\nop\nlet out = v(vout)\nlet idd = -i(vvddh)\nprint out idd")
    assert values["out"] == pytest.approx(6e-3 * 300.15, abs=1e-6)
    assert values["idd"] == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("code, gain", [(0, 1 - 64 * 1.25e-3), (127, 1 + 63 * 1.25e-3), (96, 1 + 32 * 1.25e-3)])
def test_trim_law(osdi, code, gain):
    values = simulate(osdi, "option temp=27\nop\nlet out = v(vout)\nprint out", code=code)
    assert values["out"] == pytest.approx(6e-3 * 300.15 * gain, abs=1e-6)


def test_supply_sensitivity_and_current(osdi):
    values = simulate(osdi, "option temp=27\nalter vvddh dc = 3.6\nop\nlet out = v(vout)\nlet idd = -i(vvddh)\nprint out idd")
    assert values["out"] == pytest.approx(6e-3 * 300.15 + 2e-3 * 0.3, abs=1e-6)
    assert values["idd"] == pytest.approx(103e-6, rel=1e-6)


def test_curvature_at_the_hot_end(osdi):
    values = simulate(osdi, "option temp=125\nop\nlet out = v(vout)\nprint out")
    assert values["out"] == pytest.approx(6e-3 * 398.15 + 1e-6 * 98 ** 2, abs=1e-6)


def test_source_resistance(osdi):
    values = simulate(osdi, "option temp=27\nalter iload dc = 10u\nop\nlet out = v(vout)\nprint out")
    assert values["out"] == pytest.approx(6e-3 * 300.15 - 10e-3, abs=1e-6)


def test_powered_down_rest_and_current(osdi):
    values = simulate(osdi, "option temp=27\nop\nlet out = v(vout)\nlet idd = -i(vvddh)\nprint out idd", pd="1.8")
    assert values["out"] == pytest.approx(1.65, abs=1e-6)
    assert values["idd"] == pytest.approx(3e-6, rel=1e-6)


def test_wake_up_settles_as_two_lags(osdi):
    step = 6e-3 * 300.15 - 1.65
    control = "\n".join(["option temp=27", "tran 10n 30u 0 10n",
                         "let error = abs(v(vout) - 1.8009)",
                         "meas tran settled when error=3m fall=last from=10u to=30u",
                         "let wake = settled - 10u", "print wake"])
    values = simulate(osdi, control, pd="pwl(0 1.8 10u 1.8 10.001u 0)")
    assert fit_wake(values["wake"], step) == pytest.approx(1e-6, rel=0.02)
    assert values["wake"] == pytest.approx(1e-6 * 5.84, rel=0.01)
    assert math.isfinite(values["wake"])


def test_powered_down_without_vddl(osdi):
    values = simulate(osdi, "option temp=27\nalter vvddl dc = 0\nop\nlet out = v(vout)\nlet idd = -i(vvddh)\nprint out idd")
    assert values["out"] == pytest.approx(1.65, abs=1e-6)
    assert values["idd"] == pytest.approx(3e-6, rel=1e-6)


def test_off_below_the_supply_threshold(osdi):
    values = simulate(osdi, "option temp=27\nalter vvddh dc = 1.0\nop\nlet out = v(vout)\nprint out")
    assert values["out"] == pytest.approx(0.5, abs=1e-6)
