"""Tests of tools/measure.py: signals with known answers, worst-of in both orders, bad inputs."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure as m  # noqa: E402

CASES = os.path.join(HERE, "cases")
LSB = 0.625e-3


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "measure.py"), *args],
                          capture_output=True, text=True)


def write_record(tmp_path, what, t, i, marker, stop_us=None):
    """A two-vector wrdata record and, beside it, a run.log stating the stop (the record's end)."""
    p = tmp_path / f"{what}.dat"
    p.write_text("".join(f"{a:.9e} {b:.9e} {a:.9e} {c:.9e}\n" for a, b, c in zip(t, i, marker)))
    stop = t[-1] * 1e6 if stop_us is None else stop_us
    (tmp_path / "run.log").write_text(f"stop_us = {stop:.9g}\n")
    return p


def run_on_record(tmp_path, what, t, i, marker):
    """Write a two-vector wrdata record, run `measure.py what` on it, return (path, figures)."""
    p = write_record(tmp_path, what, t, i, marker)
    r = run(what, str(p))
    assert r.returncode == 0, r.stderr
    return p, dict(line.split(" = ") for line in r.stdout.strip().split("\n"))


def ideal(gain=1.0, offset=0.0):
    return [(k + 1) * LSB * gain + offset for k in range(16)]


# ---- endpoint INL ----

def test_inl_known_bump():
    i = ideal()
    i[7] += 0.3 * LSB
    assert m.endpoint_inl(i) == pytest.approx(0.3, abs=1e-9)


def test_inl_sign_of_bump_does_not_matter():
    i = ideal()
    i[7] -= 0.3 * LSB
    assert m.endpoint_inl(i) == pytest.approx(0.3, abs=1e-9)


def test_inl_gain_and_offset_drop_out():
    assert m.endpoint_inl(ideal(gain=1.03, offset=5e-6)) == pytest.approx(0.0, abs=1e-9)


def test_inl_step_is_the_endpoint_step_not_nominal():
    # 2x gain: a 0.3 nominal-LSB bump is 0.15 of the real step (catches a fixed 0.625 mA LSB)
    i = ideal(gain=2.0)
    i[4] += 0.3 * LSB
    assert m.endpoint_inl(i) == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("first,second", [((3, 0.2), (10, -0.4)), ((3, -0.4), (10, 0.2)),
                                          ((10, 0.2), (3, -0.4)), ((10, -0.4), (3, 0.2))])
def test_inl_worst_in_both_orders(first, second):
    i = ideal()
    for code, err in (first, second):
        i[code] += err * LSB
    assert m.endpoint_inl(i) == pytest.approx(0.4, abs=1e-9)


def test_inl_endpoint_errors_move_the_line():
    # an error at the last code tilts the line: code 7 then reads -7/15 x 0.3 LSB of the tilt
    i = ideal()
    i[15] += 0.3 * LSB
    lsb = (i[15] - i[0]) / 15
    want = max(abs(i[k] - (i[0] + k * lsb)) / lsb for k in range(16))
    assert m.endpoint_inl(i) == pytest.approx(want, rel=1e-12)
    assert m.endpoint_inl(i) > 0.1


def test_inl_from_log_file():
    r = run("inl", os.path.join(CASES, "inl_known.log"))
    assert r.returncode == 0, r.stderr
    vals = dict(line.split(" = ") for line in r.stdout.strip().split("\n"))
    assert float(vals["inl_lsb"]) == pytest.approx(0.45, abs=1e-6)
    # code 0 reads 0.6405 mA: 2.48 % above 0.625 mA
    assert float(vals["zs_err_pct"]) == pytest.approx(2.48, abs=1e-6)


@pytest.mark.parametrize("bad", [ideal()[:15], ideal() + [0.011], ideal()[::-1]])
def test_inl_bad_records_fail(bad):
    with pytest.raises(m.MeasureError):
        m.endpoint_inl(bad)


def test_inl_nan_fails():
    i = ideal()
    i[5] = float("nan")
    with pytest.raises(m.MeasureError):
        m.endpoint_inl(i)


@pytest.mark.parametrize("name", ["inl_garbled.log", "inl_missing.log", "no_such_file.log"])
def test_inl_bad_files_fail(name):
    r = run("inl", os.path.join(CASES, name))
    assert r.returncode != 0
    assert r.stdout == ""


# ---- line regulation ----

def test_linereg_rise_and_fall_read_the_same():
    assert m.line_regulation_pct(10.00e-3, 10.15e-3) == pytest.approx(1.5, abs=1e-9)
    assert m.line_regulation_pct(10.15e-3, 10.00e-3) == pytest.approx(1.5, abs=1e-9)


def test_linereg_is_relative_to_nominal_10ma():
    # 0.1 mA at a 9.5 mA full scale is 1.0 % of the 10 mA nominal (not 1.05 % of 9.5 mA)
    assert m.line_regulation_pct(9.5e-3, 9.6e-3) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("name,want", [("linereg_rising.log", 1.5), ("linereg_falling.log", 1.5)])
def test_linereg_from_log_file(name, want):
    r = run("linereg", os.path.join(CASES, name))
    assert r.returncode == 0, r.stderr
    assert float(r.stdout.split("=")[1]) == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("lo,hi", [(0.0, 0.01), (0.01, -0.01), (float("nan"), 0.01)])
def test_linereg_bad_values_fail(lo, hi):
    with pytest.raises(m.MeasureError):
        m.line_regulation_pct(lo, hi)


def test_linereg_missing_line_fails():
    r = run("linereg", os.path.join(CASES, "inl_known.log"))
    assert r.returncode != 0 and r.stdout == ""


# ---- settle and overshoot ----

def first_order(tau, t_edge=5e-6, final=1e-3, n=4000, t_end=60e-6):
    t = [t_end * k / (n - 1) for k in range(n)]
    i = [0.0 if tk < t_edge else final * (1 - math.exp(-(tk - t_edge) / tau)) for tk in t]
    return t, i


def test_settle_first_order_known_answer():
    tau = 3e-6
    t, i = first_order(tau)
    settle, over = m.settle_and_overshoot(t, i, 5e-6)
    # exp(-x/tau) = 0.01 against the record's own last value (1 - 1.5e-8 of final)
    assert settle == pytest.approx(tau * math.log(100), abs=2 * 60e-6 / 3999)
    assert over == pytest.approx(0.0, abs=1e-9)


def test_settle_is_measured_from_the_edge():
    t, i = first_order(3e-6, t_edge=20e-6)
    settle, _ = m.settle_and_overshoot(t, i, 20e-6)
    assert settle == pytest.approx(3e-6 * math.log(100), abs=2 * 60e-6 / 3999)


def test_overshoot_known_peak():
    # second order step, zeta 0.5: peak overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %
    zeta, wn, n, t_end, t0 = 0.5, 2 * math.pi * 100e3, 20000, 200e-6, 5e-6
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = [t_end * k / (n - 1) for k in range(n)]
    i = []
    for tk in t:
        x = max(tk - t0, 0.0)
        i.append(1e-3 * (1 - math.exp(-zeta * wn * x) * (math.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * x))))
    _, over = m.settle_and_overshoot(t, i, t0)
    assert over == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.05)


def test_settle_late_excursion_counts():
    t, i = first_order(1e-6)
    k = next(k for k, tk in enumerate(t) if tk >= 40e-6)
    i[k] *= 1.05                   # a late 5 % glitch: the current has not stayed in the band
    settle, over = m.settle_and_overshoot(t, i, 5e-6)
    assert settle == pytest.approx(t[k + 1] - 5e-6, abs=1e-12)
    assert over == pytest.approx(5.0, abs=0.01)


def test_settle_never_settles_fails():
    t, i = first_order(30e-6)
    i[-2] = i[-1] * 0.9
    with pytest.raises(m.MeasureError):
        m.settle_and_overshoot(t, i, 5e-6)


@pytest.mark.parametrize("case", ["unequal", "time_back", "edge_outside"])
def test_settle_bad_records_fail(case):
    t, i = first_order(3e-6)
    edge = 5e-6
    if case == "unequal":
        i = i[:-1]
    elif case == "time_back":
        t[10], t[11] = t[11], t[10]
    else:
        edge = 100e-6
    with pytest.raises(m.MeasureError):
        m.settle_and_overshoot(t, i, edge)


# ---- steps ----

def step_record(start, final, tau=2e-6, t_edge=40e-6, n=6000, t_end=90e-6, ring=0.0):
    t = [t_end * k / (n - 1) for k in range(n)]
    i = []
    for tk in t:
        if tk < t_edge:
            i.append(start)
        else:
            x = (tk - t_edge) / tau
            i.append(final + (start - final) * math.exp(-x) + ring * final * math.exp(-x / 3) * math.sin(x))
    return t, i


def test_step_up_and_down_known_settle():
    for start, final in ((0.625e-3, 10e-3), (10e-3, 0.625e-3)):
        t, i = step_record(start, final)
        settle, exc = m.step_response(t, i, 40e-6)
        band = 0.01 * final / abs(final - start)
        assert settle == pytest.approx(2e-6 * math.log(1 / band), abs=2 * 90e-6 / 5999)
        assert exc == pytest.approx(0.0, abs=1e-9)


def test_step_undershoot_counts_going_down_only():
    # 10 mA -> 0.625 mA with ringing: the dip below 0.625 mA is the excursion, not the start
    t, i = step_record(10e-3, 0.625e-3, ring=-0.5)
    lowest = min(i[k] for k, tk in enumerate(t) if tk >= 40e-6)
    _, exc = m.step_response(t, i, 40e-6)
    assert exc == pytest.approx(100 * (i[-1] - lowest) / i[-1], rel=1e-9)
    assert exc > 1


def test_step_overshoot_going_up():
    t, i = step_record(0.625e-3, 10e-3, ring=0.5)
    highest = max(i)
    _, exc = m.step_response(t, i, 40e-6)
    assert exc == pytest.approx(100 * (highest - i[-1]) / i[-1], rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_disturbance_either_way(sign):
    # a supply step: the current leaves 10 mA by 3 % and comes back
    t = [k * 1e-8 for k in range(9000)]
    i = [10e-3 * (1 + sign * 0.03 * math.exp(-(tk - 40e-6) / 2e-6)) if tk >= 40e-6 else 10e-3 for tk in t]
    settle, exc = m.step_response(t, i, 40e-6)
    assert exc == pytest.approx(3.0, rel=1e-3)
    assert settle == pytest.approx(2e-6 * math.log(3), abs=2e-8)


def test_step_bad_records_fail():
    t, i = step_record(0.625e-3, 10e-3)
    with pytest.raises(m.MeasureError):
        m.step_response(t, i, 0.0 - 1e-6)
    with pytest.raises(m.MeasureError):
        m.step_response(t, i[:-1], 40e-6)


def test_step_command_on_a_written_record(tmp_path):
    t, i = step_record(10e-3, 0.625e-3)
    evt = [0.0 if tk < 40e-6 else 1.0 for tk in t]
    p, vals = run_on_record(tmp_path, "step", t, i, evt)
    band = 0.01 * 0.625 / (10 - 0.625)
    assert float(vals["settle_us"]) == pytest.approx(2 * math.log(1 / band), abs=0.05)
    p.write_text("0 1 0\n")
    assert run("step", str(p)).returncode != 0


# ---- zero scale ----

def test_zero_scale_known_and_both_signs():
    assert m.zero_scale_error_pct(0.75e-3) == pytest.approx(20.0)
    assert m.zero_scale_error_pct(0.5e-3) == pytest.approx(20.0)
    assert m.zero_scale_error_pct(0.625e-3) == pytest.approx(0.0)
    for bad in (float("nan"), -0.1e-3, 0.0):
        with pytest.raises(m.MeasureError):
            m.zero_scale_error_pct(bad)


# ---- system: dwell ends ----

def system_record(levels, rep=None, glitch=False, n_dwells=5, dwell=32e-6, t0=4e-6, step=0.1e-6):
    t, ichg, itest, bits, en = [], [], [], [[], [], [], []], []
    k, tk = 0, 0.0
    t_end = t0 + n_dwells * dwell + 3e-6
    while tk <= t_end:
        if tk < t0:
            code, on = 0, False
        else:
            code, on = int((tk - t0) // dwell), True
        lvl = levels[code] if on and code < len(levels) else 0.0
        if glitch and on and code == 2 and tk - t0 - 2 * dwell < 3 * step:
            code = 3                 # the bits of 1 -> 2 disagree for a moment (reads 3)
        r = rep[code] if (rep and on and code < len(rep)) else 0.0
        t.append(tk)
        ichg.append(lvl)
        itest.append(lvl * (1 + r / 100) / 1000)
        for j in range(4):
            bits[j].append(1.8 if on and (code >> j) & 1 else 0.0)
        en.append(1.8 if on else 0.0)
        k += 1
        tk = k * step
    return t, ichg, itest, bits, en


def test_system_known_errors():
    levels = [0.625e-3 + 0.1 * LSB, 1.25e-3 - 0.3 * LSB, 1.875e-3, 2.5e-3 + 0.2 * LSB, 3.1e-3]
    t, ic, it, bits, en = system_record(levels)
    err, rep, samples = m.system_errors(t, ic, it, bits, en)
    assert err == pytest.approx(0.3, abs=1e-6)
    assert [c for c, *_ in samples] == [0, 1, 2, 3]
    assert rep == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_system_worst_in_both_orders(order):
    errs = [0.45, 0.1, -0.2, 0.05] if order == 0 else [0.05, -0.2, 0.1, -0.45]
    reps = [2.0, -0.5, 0.0, 1.0] if order == 0 else [1.0, 0.0, -0.5, -2.0]
    levels = [(n + 1) * LSB + e * LSB for n, e in enumerate(errs)] + [3.1e-3]
    t, ic, it, bits, en = system_record(levels, rep=reps + [0.0])
    err, rep, _ = m.system_errors(t, ic, it, bits, en)
    assert err == pytest.approx(0.45, abs=1e-6)
    assert rep == pytest.approx(2.0 if order == 0 else -2.0, abs=1e-6)


def test_system_glitch_between_codes_is_ignored():
    levels = [(n + 1) * LSB for n in range(5)]
    t, ic, it, bits, en = system_record(levels, glitch=True)
    err, _, samples = m.system_errors(t, ic, it, bits, en)
    assert [c for c, *_ in samples] == [0, 1, 2, 3]
    assert err == pytest.approx(0.0, abs=1e-9)


def test_system_too_few_dwells_fails():
    t, ic, it, bits, en = system_record([(n + 1) * LSB for n in range(5)], n_dwells=3)
    with pytest.raises(m.MeasureError):
        m.system_errors(t, ic, it, bits, en)


def test_system_never_enabled_fails():
    t, ic, it, bits, en = system_record([(n + 1) * LSB for n in range(5)])
    en = [0.0] * len(en)
    with pytest.raises(m.MeasureError):
        m.system_errors(t, ic, it, bits, en)


def test_system_wrong_code_order_fails():
    t, ic, it, bits, en = system_record([(n + 1) * LSB for n in range(5)])
    bits[0], bits[1] = bits[1], bits[0]          # a swapped bit: codes read 0, 2, 1, 3
    with pytest.raises(m.MeasureError):
        m.system_errors(t, ic, it, bits, en)


def test_columns_garbled_fails(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text("0 1 0 2\n1e-6 1 1e-6 nan\n2e-6 1 2e-6 2\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(p), 2)
    p.write_text("0 1 0 2\n1e-6 1 1e-6\n2e-6 1 2e-6 2\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(p), 2)


def test_enable_command_on_a_written_record(tmp_path):
    t, i = first_order(2e-6, t_edge=5e-6)
    en = [0.0 if tk < 5e-6 else 1.8 for tk in t]
    _, vals = run_on_record(tmp_path, "enable", t, i, en)
    assert float(vals["settle_us"]) == pytest.approx(2 * math.log(100), abs=0.05)
    assert float(vals["overshoot_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_no_input_and_no_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "measure.py"), "inl"],
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0 and r.stdout == ""


def test_enable_edge_known_and_missing():
    t = [k * 1e-6 for k in range(10)]
    en = [0.0] * 4 + [1.8] * 6
    assert m.enable_edge(t, en) == pytest.approx(4e-6)
    with pytest.raises(m.MeasureError):
        m.enable_edge(t, [0.0] * 10)


# ---- records cut short ----

def test_record_reaching_its_stop_passes_and_a_cut_one_fails():
    t = [k * 1e-8 for k in range(6001)]                 # 0 .. 60 us
    m.check_reaches(t, 60e-6)
    m.check_reaches(t, 59.99e-6)
    with pytest.raises(m.MeasureError):
        m.check_reaches(t, 60.02e-6)
    with pytest.raises(m.MeasureError):
        m.check_reaches(t[:-1], 60e-6)


def test_stop_time_from_a_log():
    assert m.read_stop(os.path.join(CASES, "stop_60us.log")) == pytest.approx(60e-6, rel=1e-12)
    for name in ("stop_missing.log", "stop_garbled.log", "no_such_file.log"):
        with pytest.raises(m.MeasureError):
            m.read_stop(os.path.join(CASES, name))


def test_enable_record_cut_after_the_edge_fails(tmp_path):
    # settles in 2 ln(100) = 9.2 us; cut 5 us after the edge, its last sample would read as final
    t, i = first_order(2e-6, t_edge=5e-6)
    en = [0.0 if tk < 5e-6 else 1.8 for tk in t]
    n = sum(1 for tk in t if tk <= 10e-6)
    p = write_record(tmp_path, "enable", t[:n], i[:n], en[:n], stop_us=60)
    r = run("enable", str(p))
    assert r.returncode != 0 and r.stdout == ""
    assert "before the bench's stop time" in r.stderr
    # the whole record, against the same stop time, reads
    p = write_record(tmp_path, "enable", t, i, en, stop_us=60)
    r = run("enable", str(p))
    assert r.returncode == 0, r.stderr


def test_enable_stop_from_a_given_log(tmp_path):
    t, i = first_order(2e-6, t_edge=5e-6, t_end=50e-6)
    en = [0.0 if tk < 5e-6 else 1.8 for tk in t]
    p = write_record(tmp_path, "enable", t, i, en)
    assert run("enable", str(p)).returncode == 0
    assert run("enable", str(p), os.path.join(CASES, "stop_60us.log")).returncode != 0


@pytest.mark.parametrize("name", ["stop_missing.log", "stop_garbled.log", "no_such_file.log"])
def test_record_without_a_stop_time_fails(tmp_path, name):
    t, i = first_order(2e-6, t_edge=5e-6)
    en = [0.0 if tk < 5e-6 else 1.8 for tk in t]
    p = write_record(tmp_path, "enable", t, i, en)
    r = run("enable", str(p), os.path.join(CASES, name))
    assert r.returncode != 0 and r.stdout == ""
    (tmp_path / "run.log").unlink()
    assert run("enable", str(p)).returncode != 0


def test_step_record_cut_after_the_step_fails(tmp_path):
    t, i = step_record(10e-3, 0.625e-3, t_end=60e-6, n=6001)
    evt = [0.0 if tk < 40e-6 else 1.0 for tk in t]
    n = sum(1 for tk in t if tk <= 45e-6)
    p = write_record(tmp_path, "step", t[:n], i[:n], evt[:n], stop_us=60)
    r = run("step", str(p))
    assert r.returncode != 0 and r.stdout == ""
    p = write_record(tmp_path, "step", t, i, evt, stop_us=60)
    assert run("step", str(p)).returncode == 0


def test_system_record_cut_short_fails(tmp_path):
    # five dwells recorded, the log states a stop 10 us later than the record's end
    t, ic, it, bits, en = system_record([(n + 1) * LSB for n in range(5)])
    p = tmp_path / "system.dat"
    cols = [ic, it] + bits + [en]
    p.write_text("".join(" ".join(f"{t[k]:.9e} {c[k]:.9e}" for c in cols) + "\n" for k in range(len(t))))
    (tmp_path / "run.log").write_text(f"stop_us = {t[-1] * 1e6 + 10:.9g}\n")
    r = run("system", str(p))
    assert r.returncode != 0 and r.stdout == ""
    (tmp_path / "run.log").write_text(f"stop_us = {t[-1] * 1e6:.9g}\n")
    r = run("system", str(p))
    assert r.returncode == 0, r.stderr
