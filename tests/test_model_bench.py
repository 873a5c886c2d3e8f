"""Model bench fit and comparison tests."""

import math

import pytest

from bantos import model_bench
from bantos.model_bench import BenchError, fit_line, fit_ptat, fit_trim_step, fit_wake, worst_difference


def ptat(temp_c, gain=6.1e-3, offset=-0.02, curvature=3.4e-7):
    kelvin = temp_c + 273.15
    return gain * kelvin + offset + curvature * (kelvin - 300.15) ** 2


def test_ptat_fit_returns_the_law_it_was_given():
    fit = fit_ptat([(temp, ptat(temp)) for temp in (-40, 27, 125)])
    assert fit["ptat_gain"] == pytest.approx(6.1e-3, rel=1e-9)
    assert fit["ptat_offset"] == pytest.approx(-0.02, abs=1e-9)
    assert fit["ptat_curvature"] == pytest.approx(3.4e-7, rel=1e-6)
    assert fit["tnom_k"] == pytest.approx(300.15)


def test_ptat_fit_does_not_depend_on_the_order_of_readings():
    readings = [(temp, ptat(temp, curvature=-2e-7)) for temp in (125, -40, 27)]
    assert fit_ptat(readings)["ptat_curvature"] == pytest.approx(-2e-7, rel=1e-6)


@pytest.mark.parametrize("readings", [[(-40, 1.4), (27, 1.8)], [(27, 1.8), (27, 1.8), (125, 2.4)], []])
def test_ptat_fit_needs_three_temperatures(readings):
    with pytest.raises(BenchError):
        fit_ptat(readings)


def test_trim_step_from_the_chain():
    # 46 units at code 0 and a unit of 1/16 for each code: 54 at 64, 53.9375 at 127
    step = fit_trim_step({0: 46.0, 64: 50.0, 127: 53.9375})
    assert step == pytest.approx(0.00125, rel=1e-9)


@pytest.mark.parametrize("chain", [{0: 53.9375, 64: 50.0, 127: 46.0}, {0: 46.0, 127: 53.9375}, {0: 0.0, 64: 50.0, 127: 54.0}])
def test_falling_or_short_chain_fails(chain):
    with pytest.raises(BenchError):
        fit_trim_step(chain)


def test_line_sensitivity_keeps_its_sign():
    assert fit_line(1.826, 1.8272, 0.6) == pytest.approx(2e-3)
    assert fit_line(1.8272, 1.826, 0.6) == pytest.approx(-2e-3)


def two_lag_settling(tau, step, band):
    """Last time at which two equal lags are still band away, by a fine time grid."""
    time = 0.0
    while step * (1 + time / tau) * math.exp(-time / tau) > band:
        time += tau * 1e-4
    return time


@pytest.mark.parametrize("step", [0.17, -0.17, 0.05])
def test_wake_fit_returns_the_time_constant(step):
    tau = 1.3e-6
    wake = two_lag_settling(tau, abs(step), 3e-3)
    assert fit_wake(wake, step) == pytest.approx(tau, rel=1e-3)


@pytest.mark.parametrize("wake, step", [(-1e-6, 0.17), (0.0, 0.17), (5e-6, 0.004)])
def test_wake_fit_without_a_settling_fails(wake, step):
    with pytest.raises(BenchError):
        fit_wake(wake, step)


def test_worst_difference_in_both_orders():
    transistors = {"v30_c0": 1.681, "v36_c127": 1.971}
    assert worst_difference({"v30_c0": 1.6822, "v36_c127": 1.9715}, transistors) == (pytest.approx(1.2), "v30_c0")
    assert worst_difference({"v30_c0": 1.6815, "v36_c127": 1.9698}, transistors) == (pytest.approx(1.2), "v36_c127")


@pytest.mark.parametrize("model", [{"v30_c0": 1.68}, {"v30_c0": 1.68, "v36_c127": 1.97, "v33_c64": 1.8}, {}])
def test_worst_difference_needs_the_same_points(model):
    with pytest.raises(BenchError):
        worst_difference(model, {"v30_c0": 1.681, "v36_c127": 1.971})


def test_model_card_lists_every_parameter():
    card = model_bench.model_card({"trim_step": 0.00125, "ptat_gain": 6e-3})
    assert card == ".model sensor bantos ptat_gain=0.006 trim_step=0.00125"


def test_point_names_supply_and_code():
    assert model_bench.point(3.0, 0) == "v30_c0"
    assert model_bench.point(3.6, 127) == "v36_c127"


def test_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1


def test_temperature_names_have_no_minus_sign():
    assert model_bench.at_temperature(-40.0) == "vout_tm40"
    assert model_bench.at_temperature(125.0) == "vout_t125"


def test_source_resistance_pushed_and_drawn():
    assert model_bench.source_resistance(1.82732, 1.82736, 2e-6) == pytest.approx(20.0)
    assert model_bench.source_resistance(1.6287, 1.3877, -1e-9) == pytest.approx(241e6)


@pytest.mark.parametrize("unloaded, loaded, current", [(1.82736, 1.82732, 2e-6), (1.8, 1.8, 2e-6), (1.3877, 1.6287, -1e-9)])
def test_source_resistance_that_is_not_positive_fails(unloaded, loaded, current):
    with pytest.raises(BenchError):
        model_bench.source_resistance(unloaded, loaded, current)
