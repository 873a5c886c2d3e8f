"""Sensor run log-reading tests."""

import pytest

from bantos import sensor_run
from bantos.sensor_run import BenchError


def test_reads_one_value():
    assert sensor_run.value("x\nvout_read = 1.8261604619e+00\n", "vout_read") == pytest.approx(1.8261604619)


@pytest.mark.parametrize("log", ["", "vout_read = 1.8\nvout_read = 1.9\n", "vout_read = 1.8x\n", "vout_reading = 1.8\n", "vout_read = nan\n"])
def test_missing_repeated_or_garbled_value_fails(log):
    with pytest.raises(BenchError):
        sensor_run.value(log, "vout_read")


def test_settled_reading_passes_and_moving_one_fails():
    assert sensor_run.settled("vout_read = 1.81\nvout_read_drift = 0.02\n", "vout_read") == pytest.approx(1.81)
    with pytest.raises(BenchError):
        sensor_run.settled("vout_read = 1.81\nvout_read_drift = 0.6\n", "vout_read")
    with pytest.raises(BenchError):
        sensor_run.settled("vout_read = 1.81\n", "vout_read")


def test_reading_averages_the_last_window():
    lines = sensor_run.reading("vout_read")
    assert "tran 100n 80u" in lines
    assert "from=75u to=80u" in lines and "from=60u to=65u" in lines
