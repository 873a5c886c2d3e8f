"""Trim bench log-reading tests."""

import pytest

from bantos import trim_bench
from bantos.trim_bench import BenchError, TEMPERATURES


def sweep_log(values):
    return "".join(f"sweep_temp {temp}\nlast                =  {value}\nvout_at = {value}\nvout_at_drift = 0.01\n"
                   for temp, value in values)


def test_reads_the_sweep_in_order():
    values = [(temp, 1.4 + 0.006 * (temp + 40)) for temp in TEMPERATURES]
    rows = trim_bench.sweep_readings(sweep_log(values))
    assert rows[0] == (-40.0, pytest.approx(1.4))
    assert rows[-1][0] == 125.0 and rows[-1][1] == pytest.approx(1.4 + 0.006 * 165)


def test_short_or_garbled_sweep_fails():
    values = [(temp, 1.8) for temp in TEMPERATURES]
    with pytest.raises(BenchError):
        trim_bench.sweep_readings(sweep_log(values[:-1]))
    with pytest.raises(BenchError):
        trim_bench.sweep_readings(sweep_log(values).replace("vout_at = 1.8\n", "vout_at = nope\n", 1))


def test_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_bench.main() == 1


def test_point_without_reading_is_not_paired_with_the_next():
    values = [(temp, 1.8) for temp in TEMPERATURES]
    log = sweep_log(values).replace("vout_at = 1.8\n", "", 1)
    with pytest.raises(BenchError):
        trim_bench.sweep_readings(log)
