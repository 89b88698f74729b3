"""Tests of tools/plot_results.py's readers: known data, missing and garbled files."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_results as pr  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
LSB = 0.625e-3


def case(name):
    return os.path.join(CASES, name)


def test_codes_known_inl():
    codes, i0, i12 = pr.read_codes(case("plot_codes_known.dat"), 2)
    assert codes == [float(k) for k in range(16)]
    assert i0[15] == pytest.approx(16 * LSB)
    assert max(abs(x) for x in pr.inl_per_code(i0)) == pytest.approx(0.0, abs=1e-9)
    assert pr.inl_per_code(i12)[7] == pytest.approx(0.2, abs=1e-9)


def test_codes_garbled_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        pr.read_codes(case("plot_codes_garbled.dat"), 2)


def test_codes_cut_short_fails():
    with pytest.raises(MeasureError, match="codes 0..15"):
        pr.read_codes(case("plot_codes_short.dat"), 2)


def test_codes_missing_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        pr.read_codes(case("plot_codes_absent.dat"), 2)


def test_codes_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="fields"):
        pr.read_codes(case("plot_codes_known.dat"), 4)


def test_loop_single_pole_known_ugf_and_pm():
    f, g, ph = pr.read_sweep(case("plot_loop_known.dat"), 2, 0.01, 100e6)
    ugf, pm = pr.ugf_and_pm(f, g, ph)
    assert ugf == pytest.approx(100e3, rel=0.01)
    assert pm == pytest.approx(90.06, abs=0.05)


def test_loop_sweep_of_other_range_fails():
    with pytest.raises(MeasureError, match="sweep runs"):
        pr.read_sweep(case("plot_loop_known.dat"), 2, 1.0, 100e6)


def test_loop_never_crossing_fails():
    with pytest.raises(MeasureError, match="never falls"):
        pr.ugf_and_pm([1.0, 10.0, 100.0], [20.0, 10.0, 5.0], [0.0, -10.0, -20.0])


def test_vcell_known_dropout():
    v, i, i_end = pr.read_ramp(case("plot_vcell_known.dat"))
    assert v[0] == 0.0 and v[-1] == pytest.approx(3.6)
    assert min(i) == pytest.approx(-1e-9) and i_end == pytest.approx(-1e-9)
    # flat to 1.7 V, off from 1.8 V: leaves its band after 1.7 V, 1.3 V below a 3.0 V supply
    assert pr.dropout(v, i, 3.0) == pytest.approx(1.3, abs=1e-9)


def test_vcell_ramp_not_reaching_the_top_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        pr.read_ramp(case("plot_vcell_known.dat"), top=4.0)


def test_vcell_record_ending_before_the_ramp_fails():
    with pytest.raises(MeasureError, match="before the ramp's end"):
        pr.read_ramp(case("plot_vcell_known.dat"), end_s=2e-3)


def test_dropout_never_leaving_the_band_fails():
    with pytest.raises(MeasureError, match="never leaves"):
        pr.dropout([0.0, 1.0, 2.0], [1e-3, 1e-3, 1e-3], 3.0)


def test_replica_error_known_and_zero_current_fails():
    assert pr.replica_error_pct([1e-3, 2e-3], [1.01e-6, 1.98e-6]) == pytest.approx([1.0, -1.0])
    with pytest.raises(MeasureError):
        pr.replica_error_pct([0.0], [1e-6])


def test_script_on_a_missing_run_fails_and_draws_nothing(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_results.py"), str(tmp_path / "spec")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode != 0
    assert "codes.dat" in r.stderr
    assert not (tmp_path / "doc").exists()
