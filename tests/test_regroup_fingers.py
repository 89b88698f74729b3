"""tools/regroup_fingers.py on a tiny extracted netlist with a known answer."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import regroup_fingers  # noqa: E402


def run(tmp_path, case, *more):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "regroup_fingers.py"), str(case), "-o", str(out), *more],
                          capture_output=True, text=True)
    return done, out


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XG")]


def test_known_answer(tmp_path):
    done, out = run(tmp_path, CASES / "regroup_tiny.spice", "--max-nf", "2")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    found = devices(text)
    assert len(found) == 3
    first = dict(word.split("=") for word in found[0][6:])
    assert found[0][1:6] == ["A", "G", "B", "W", "sky130_fd_pr__pfet_g5v0d10v5"]
    assert float(first["w"]) == 20 and float(first["nf"]) == 2 and float(first["l"]) == 10
    assert float(first["ad"]) == pytest.approx(2.9) and float(first["as"]) == pytest.approx(4.35)
    assert float(first["pd"]) == pytest.approx(20.58) and float(first["ps"]) == pytest.approx(30.87)
    second = dict(word.split("=") for word in found[1][6:])
    assert float(second["nf"]) == 1 and float(second["as"]) == pytest.approx(1500)
    third = dict(word.split("=") for word in found[2][6:])
    assert float(third["l"]) == 4
    # every other line is kept as it was
    for line in ("X4 A B W sky130_fd_pr__res_high_po_5p73 l=9.75", "C0 A B 1e-15", "Cw1 G W 2f", ".ends tiny"):
        assert line in text.splitlines()
    assert not any(line.startswith(("X0 ", "X1 ", "X2 ", "X3 ")) for line in text.splitlines())


def test_default_groups_all_parallel_fingers(tmp_path):
    done, out = run(tmp_path, CASES / "regroup_tiny.spice")
    assert done.returncode == 0
    assert [float(dict(w.split("=") for w in d[6:])["nf"]) for d in devices(out.read_text())] == [3, 1]


def test_garbled_input_fails(tmp_path):
    done, out = run(tmp_path, CASES / "regroup_garbled.spice")
    assert done.returncode == 1 and "regroup_fingers" in done.stderr
    assert not out.exists()


def test_missing_input_fails(tmp_path):
    done, out = run(tmp_path, CASES / "no_such_netlist.spice")
    assert done.returncode == 1
    assert not out.exists()


def test_no_mos_fails():
    with pytest.raises(regroup_fingers.Garbled):
        regroup_fingers.regroup(".subckt t A B\nR1 A B 1k\n.ends t\n")
