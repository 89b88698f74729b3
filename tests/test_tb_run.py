"""Tests of tb/run.sh: it prints both figures, and fails when a bench can't compile or run or
leaves out its figure line."""
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def copy_project(tmp_path):
    """The files that tb/run.sh reads, in a tree of their own."""
    for folder in ("tb", "rtl", "model"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def run(tree, out="build/tb"):
    env = dict(os.environ, SIGNOFF_DIR=str(tree / out))
    return subprocess.run(["sh", "tb/run.sh"], cwd=tree, env=env, capture_output=True, text=True)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_prints_both_figures(tmp_path):
    tree = copy_project(tmp_path)
    r = run(tree, "out/seqbench")
    assert r.returncode == 0, r.stdout + r.stderr
    assert len(re.findall(r"(?m)^failures = \d+$", r.stdout)) == 1
    assert len(re.findall(r"(?m)^reset_unknown = \d+$", r.stdout)) == 1
    assert (tree / "out/seqbench/tb_seq.log").exists()


@pytest.mark.parametrize("bench, line, figure", [
    ("tb/tb_seq.sv", '$display("failures = %0d", failures);', "failures"),
    ("tb/tb_seq_reset.sv", '$display("reset_unknown = %0d", unknown);', "reset_unknown"),
])
def test_missing_figure_line(tmp_path, bench, line, figure):
    tree = copy_project(tmp_path)
    edit(tree / bench, line, "")
    r = run(tree)
    assert r.returncode != 0
    assert f"did not print one line '{figure} = N'" in r.stdout


def test_run_that_stops_early(tmp_path):
    tree = copy_project(tmp_path)
    edit(tree / "tb/tb_seq.sv", "        $timeformat(-9, 0, \" ns\", 0);\n",
         "        $timeformat(-9, 0, \" ns\", 0);\n        $finish;\n")
    r = run(tree)
    assert r.returncode != 0
    assert not re.search(r"(?m)^failures = ", r.stdout)


def test_compile_failure(tmp_path):
    tree = copy_project(tmp_path)
    edit(tree / "rtl/test_seq.sv", "assign run = tm_s2 & ~done_q;", "assign run = tm_s2 & ~done_q")
    r = run(tree)
    assert r.returncode != 0
    assert "did not compile" in r.stdout


def test_missing_model(tmp_path):
    tree = copy_project(tmp_path)
    os.remove(tree / "model/charger.sv")
    r = run(tree)
    assert r.returncode != 0
