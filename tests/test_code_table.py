"""Tests of tools/code_table.py: a log with known currents, and bad inputs."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import code_table as ct  # noqa: E402
import measure as m  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_known_log_errors():
    rows = ct.code_rows([os.path.join(CASES, "inl_known.log")])
    # code 0 reads 0.6405 mA, (0.6405 - 0.625) / 0.625 = +0.0248 LSB
    k, ideal, cells = rows[0]
    assert (k, ideal) == (0, pytest.approx(0.625e-3))
    assert cells[0][0] == pytest.approx(0.6405e-3)
    assert cells[0][1] == pytest.approx(0.0248)
    assert rows[15][1] == pytest.approx(10e-3)
    assert len(rows) == 16


def test_missing_and_garbled_logs_fail():
    with pytest.raises(m.MeasureError):
        ct.code_rows([])
    with pytest.raises(m.MeasureError):
        ct.code_rows([os.path.join(CASES, "inl_missing.log")])
    with pytest.raises(m.MeasureError):
        ct.code_rows([os.path.join(CASES, "inl_garbled.log")])
