"""Transient fallback count tests."""

import pytest

from bantos import oplog
from bantos.oplog import LogError

SOLVED = "No. of Data Rows : 361\n"
FALLBACK = "Note: Transient op started\nNote: Transient op finished successfully\n"


def test_counts_each_fallback():
    assert oplog.fallbacks("Note: Starting true gmin stepping\n" + SOLVED) == 0
    assert oplog.fallbacks(FALLBACK + SOLVED) == 1
    assert oplog.fallbacks(FALLBACK + SOLVED + FALLBACK + SOLVED) == 2


@pytest.mark.parametrize("text", [
    "",
    "Note: Transient op started\n" + SOLVED,
    "Note: Transient op started\nError: Transient op failed, timestep too small\n" + SOLVED,
    "Circuit: BANTOS\nError: no such vector\n",
])
def test_empty_unfinished_or_failed_log_fails(text):
    with pytest.raises(LogError):
        oplog.fallbacks(text)


def test_missing_log_fails(tmp_path, capsys):
    assert oplog.main([str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text(FALLBACK + SOLVED)
    assert oplog.main([str(tmp_path / "run.log")]) == 0
    assert "fallback_ops = 1" in capsys.readouterr().out
