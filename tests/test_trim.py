"""Trim procedure tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from bantos import trim
from bantos.trim import STEP, code_for, ideal


def reading(code, temp=27.0):
    """Output at code 64 of a sensor whose ideal code is exactly code."""
    return ideal(temp) / (1 + (code - 64) * STEP)


def test_ideal_line():
    assert ideal(-40) == pytest.approx(1.3989, abs=1e-4)
    assert ideal(27) == pytest.approx(1.8009, abs=1e-4)
    assert ideal(125) == pytest.approx(2.3889, abs=1e-4)


@pytest.mark.parametrize("code", [0, 20, 63, 64, 65, 84, 127])
def test_known_codes(code):
    assert code_for(reading(code), 27) == code


def test_high_reading_lowers_the_code():
    assert code_for(ideal(27) * 1.02, 27) < 64 < code_for(ideal(27) * 0.98, 27)


def test_factor_of_two_in_the_step_is_seen():
    assert code_for(reading(84), 27) == 84
    assert code_for(reading(84), 27, step=2 * STEP) == 74


@pytest.mark.parametrize("boundary", [66.5, 60.5])
def test_rounding_boundary_both_ways(boundary):
    at = ideal(27) / (1 + (boundary - 64) * STEP)
    assert code_for(at * (1 + 1e-6), 27) == math.floor(boundary)
    assert code_for(at * (1 - 1e-6), 27) == math.ceil(boundary)


def test_other_temperature():
    assert code_for(reading(70, 125), 125) == 70


@pytest.mark.parametrize("value", [None, "", "1.79x", "nan", float("inf"), float("nan"), "1,79", True])
def test_missing_or_garbled_reading_fails(value):
    with pytest.raises(trim.TrimError):
        code_for(value, 27)


@pytest.mark.parametrize("value", [None, "warm", float("nan"), 400])
def test_missing_or_garbled_temperature_fails(value):
    with pytest.raises(trim.TrimError):
        code_for(1.8, value)


def test_out_of_reach_fails():
    with pytest.raises(trim.TrimError, match="outside 0 to 127"):
        code_for(reading(134), 27)
    with pytest.raises(trim.TrimError, match="outside 0 to 127"):
        code_for(reading(-6), 27)


def test_core_not_started_fails():
    with pytest.raises(trim.TrimError, match="not started"):
        code_for(0.02, 27)
    with pytest.raises(trim.TrimError, match="not started"):
        code_for(ideal(27) * 1.15, 27)


def test_command_line():
    root = Path(__file__).parent.parent
    done = subprocess.run([sys.executable, "-m", "bantos.trim", "--vout", f"{reading(69):.7f}", "--temp", "27"],
                          capture_output=True, text=True, cwd=root)
    assert done.returncode == 0 and done.stdout.strip() == "69"
    done = subprocess.run([sys.executable, "-m", "bantos.trim", "--vout", "1.79x", "--temp", "27"],
                          capture_output=True, text=True, cwd=root)
    assert done.returncode != 0 and done.stdout == ""


def test_errors_against_the_ideal_line_keep_their_sign():
    readings = [(-40.0, trim.ideal(-40.0) - 0.003), (125.0, trim.ideal(125.0) + 0.006)]
    assert trim.errors_c(readings) == [(-40.0, pytest.approx(-0.5)), (125.0, pytest.approx(1.0))]
