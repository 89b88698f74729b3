"""Tests of tools/clock_pwl.py: edge times and levels, the committed file, bad stop times."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import clock_pwl as cp  # noqa: E402


def test_edges_and_levels():
    pts = cp.corners(2100.0)
    times = [t for t, _ in pts]
    assert times == sorted(times) and len(set(times)) == len(times)
    # rising 500-502 ns, falling 1000-1002 ns, rising again 1500-1502 ns
    level = dict(pts)
    assert level[500.0] == 0.0 and level[501.0] == pytest.approx(0.5) and level[502.0] == 1.0
    assert level[1000.0] == 1.0 and level[1001.0] == pytest.approx(0.5) and level[1002.0] == 0.0
    assert level[1500.0] == 0.0 and level[1502.0] == 1.0
    # 100 ps apart inside an edge
    inside = [t for t in times if 1000.0 <= t <= 1002.0]
    assert len(inside) == 21
    assert all(b - a == pytest.approx(0.1) for a, b in zip(inside, inside[1:]))


def test_stop_before_first_edge_fails():
    with pytest.raises(cp.ClockError):
        cp.corners(400.0)
    assert cp.main(["--stop-us", "0.2", "-o", os.devnull]) == 2


def test_committed_file_is_current(tmp_path):
    out = tmp_path / "clock.spice"
    assert cp.main(["-o", str(out)]) == 0
    with open(os.path.join(ROOT, "benches", "common", "clock_1mhz.spice")) as f:
        assert f.read() == out.read_text()
