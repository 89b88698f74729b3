#!/usr/bin/env python3
"""Measurements that ngspice cannot make by itself, run as the benches' `post` step.

Each function is the definition of one figure of the rows:

  inl       endpoint-fit INL over the 16 codes, largest |INL| in LSB          (inl.inl_lsb)
            and the code-0 error against 0.625 mA, in %                       (inl.zs_err_pct)
  linereg   |I(3.6 V) - I(3.0 V)| / 10 mA, in %                               (linereg.dfs_pct)
  enable    settle time into a 1 % band and overshoot after the enable edge   (enable.*)
  step      settle time and excursion after a code, supply or cell step      (steps.*)
  system    worst |I - (n+1) x 0.625 mA| at the end of each dwell, in LSB     (system.*)

Usage (from a bench's run folder, SIGNOFF_DIR, or with explicit files):
  measure.py inl     [run.log]
  measure.py linereg [run.log]
  measure.py enable  [enable.dat [run.log]]
  measure.py step    [step.dat [run.log]]
  measure.py system  [system.dat [run.log]]
A record's bench prints its transient's stop time as "stop_us = number" in its run.log (by
default the one beside the record); a record that ends before it fails.
Each prints "name = number" lines and exits non-zero, printing nothing, on any missing,
garbled or incomplete input: a measurement that can't be made is never a pass.
"""
import math
import os
import re
import sys

LSB_A = 0.625e-3          # one code step of the charge current, (n+1) x 0.625 mA
FULL_SCALE_A = 10e-3      # nominal full-scale current, the line-regulation reference
NCODES = 16


class MeasureError(Exception):
    """The input does not allow the measurement."""


def _finite(x, what):
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise MeasureError(f"{what} is not a finite number: {x!r}")
    return float(x)


def _check_rising(t):
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time is not strictly rising")


def endpoint_inl(currents):
    """Largest |INL| in LSB against the straight line through the first and last code.

    LSB is the endpoint line's step, (I[last] - I[0]) / (n - 1); INL[k] = (I[k] - line[k]) / LSB.
    """
    if len(currents) != NCODES:
        raise MeasureError(f"need {NCODES} codes, got {len(currents)}")
    i = [_finite(x, f"code {k} current") for k, x in enumerate(currents)]
    lsb = (i[-1] - i[0]) / (NCODES - 1)
    if not lsb > 0:
        raise MeasureError(f"the transfer is not rising (endpoint LSB {lsb!r} A)")
    return max(abs(i[k] - (i[0] + k * lsb)) / lsb for k in range(NCODES))


def zero_scale_error_pct(i_code0):
    """|I(code 0) - 0.625 mA| / 0.625 mA, in %: the absolute error at the lowest code."""
    i0 = _finite(i_code0, "code 0 current")
    if i0 <= 0:
        raise MeasureError(f"code 0 current not positive: {i0!r}")
    return 100.0 * abs(i0 - LSB_A) / LSB_A


def line_regulation_pct(i_low_supply, i_high_supply, nominal=FULL_SCALE_A):
    """Change of full scale between the supply's ends, as |difference| / nominal, in %.

    The absolute value: a fall of the current is as much a failure as a rise.
    """
    lo = _finite(i_low_supply, "current at the low supply")
    hi = _finite(i_high_supply, "current at the high supply")
    if lo <= 0 or hi <= 0:
        raise MeasureError(f"charge current not positive: {lo!r}, {hi!r}")
    return 100.0 * abs(hi - lo) / nominal


def settle_time(t, i, t_edge, band=0.01):
    """Time (s, from t_edge) after which the current stays within +-band of its final value.

    The final value is the last sample; the settle time is the end of the last sample interval
    that lies outside the band (the current then stays within it to the end of the record).
    """
    if len(t) != len(i) or len(t) < 3:
        raise MeasureError("time and current records are empty or of unequal length")
    _check_rising(t)
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"the edge {t_edge!r} s lies outside the record")
    final = _finite(i[-1], "final current")
    if final <= 0:
        raise MeasureError(f"final current not positive: {final!r}")
    after = [(tk, ik) for tk, ik in zip(t, i) if tk >= t_edge]
    settled_at = t_edge
    for k, (tk, ik) in enumerate(after):
        if abs(ik - final) > band * final:
            settled_at = after[k + 1][0] if k + 1 < len(after) else tk
    if settled_at >= t[-1]:
        raise MeasureError("the current never settles within the record")
    return settled_at - t_edge


def settle_and_overshoot(t, i, t_edge, band=0.01):
    """Settle time (s, from t_edge) into +-band of the final value, and overshoot (%).

    Overshoot is how far the largest sample after the edge lies above the final value, in %.
    """
    settle = settle_time(t, i, t_edge, band)
    final = i[-1]
    overshoot = 100.0 * (max(ik for tk, ik in zip(t, i) if tk >= t_edge) - final) / final
    return settle, overshoot


def step_response(t, i, t_edge, band=0.01, moved=0.02):
    """Settle time (s) and largest excursion (%) after a step at t_edge.

    Where the final value differs from the last value before the edge by more than `moved`
    (a code step), the excursion is how far the current goes past the final value in the step's
    direction (overshoot going up, undershoot going down). Where it does not (a supply or cell
    step, which should leave the current where it was), it is the largest deviation either way.
    Both are in % of the final value.
    """
    settle = settle_time(t, i, t_edge, band)
    final = i[-1]
    before = [ik for tk, ik in zip(t, i) if tk < t_edge]
    if not before:
        raise MeasureError("no record before the step")
    start = _finite(before[-1], "current before the step")
    after = [ik for tk, ik in zip(t, i) if tk >= t_edge]
    if abs(final - start) > moved * final:
        direction = 1.0 if final > start else -1.0
        excursion = max(0.0, max(direction * (ik - final) for ik in after))
    else:
        excursion = max(abs(ik - final) for ik in after)
    return settle, 100.0 * excursion / final


def enable_edge(t, en):
    """Time at which the enable input first passes half of its highest level."""
    high = max(en)
    if not high > 0.5:
        raise MeasureError("the enable input never rises")
    return next(tk for tk, v in zip(t, en) if v > high / 2)


def dwell_ends(t, code_words, guard_s=0.5e-6, min_run_s=2e-6):
    """(code held, time to read at) for each dwell that ends within the record.

    A dwell is a run of one code word; runs shorter than min_run_s (the few nanoseconds in
    which the bits of a changing word disagree) are dropped. The read time is guard_s before
    the dwell's end, so the sample is taken at the end of the dwell and not on the edge.
    """
    runs = []                                   # [word, start, end]
    start = t[0]
    for k in range(1, len(t)):
        if code_words[k] != code_words[k - 1]:
            runs.append([code_words[k - 1], start, t[k]])
            start = t[k]
    runs = [r for r in runs if r[2] - r[1] >= min_run_s]
    merged = []
    for r in runs:
        if merged and merged[-1][0] == r[0]:
            merged[-1][2] = r[2]
        else:
            merged.append(r)
    return [(w, end - guard_s) for w, _, end in merged]


def interp(t, y, tq):
    """Linear interpolation of y(t) at tq (t strictly rising)."""
    if not t[0] <= tq <= t[-1]:
        raise MeasureError(f"time {tq!r} s lies outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (tq - t[lo]) / (t[hi] - t[lo])


def system_errors(t, ichg, itest, bits, en, ncodes=4):
    """Worst code error (LSB) and worst replica error (%) at the end of dwells 0..ncodes-1.

    bits: four lists of the sequencer's code outputs (volts, bit 0 first); en: its enable
    output. A bit is 1 above half of EN's highest level. The dwells must show codes 0, 1, ...
    in order; the replica error keeps the sign of the largest |error|.
    """
    n = len(t)
    if not (len(ichg) == len(itest) == len(en) == n and len(bits) == 4
            and all(len(b) == n for b in bits)):
        raise MeasureError("records of unequal length")
    _check_rising(t)
    high = max(en)
    if not high > 0.5:
        raise MeasureError("the enable output never rises: the sequence did not start")
    thr = high / 2
    words = []
    for k in range(n):
        w = sum((1 << j) for j in range(4) if bits[j][k] > thr)
        words.append(w if en[k] > thr else -1)     # -1: not charging
    ends = [(c, tq) for c, tq in dwell_ends(t, words) if c >= 0]
    if len(ends) < ncodes:
        raise MeasureError(f"only {len(ends)} complete dwells in the record, need {ncodes}")
    ends = ends[:ncodes]
    if [c for c, _ in ends] != list(range(ncodes)):
        raise MeasureError(f"dwells show codes {[c for c, _ in ends]}, not 0..{ncodes - 1}")
    err_lsb, rep_pct, samples = 0.0, 0.0, []
    for c, tq in ends:
        ic = interp(t, ichg, tq)
        it = interp(t, itest, tq)
        e = abs(ic - (c + 1) * LSB_A) / LSB_A
        r = 100.0 * (1000.0 * it - ic) / ic
        err_lsb = max(err_lsb, e)
        if abs(r) > abs(rep_pct):
            rep_pct = r
        samples.append((c, tq, ic, it))
    return err_lsb, rep_pct, samples


# ---- file readers ----

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_named(path, names):
    """Values of `name = number` lines in an ngspice log; every name must appear, with a number."""
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    out = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not hits:
            raise MeasureError(f"{path}: no line '{name} = ...'")
        if not re.fullmatch(_NUM, hits[-1]):
            raise MeasureError(f"{path}: '{name}' is not a number: {hits[-1]!r}")
        out[name] = float(hits[-1])
    return out


def read_columns(path, ncols):
    """Columns of an ngspice wrdata file (x, y pairs per vector): returns [t, y1, y2, ...]."""
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    rows = []
    for k, line in enumerate(lines):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 * ncols:
            raise MeasureError(f"{path}:{k + 1}: {len(parts)} fields, expected {2 * ncols}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{k + 1}: not numbers: {line.strip()!r}")
        if any(not math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{k + 1}: a value is not finite")
        rows.append([vals[0]] + vals[1::2])
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few samples ({len(rows)})")
    return [list(c) for c in zip(*rows)]


def read_stop(path):
    """The stop time (s) that a bench's log states for its transient ("stop_us = number")."""
    stop = read_named(path, ["stop_us"])["stop_us"] * 1e-6
    if not stop > 0:
        raise MeasureError(f"{path}: stop time not positive: {stop!r} s")
    return stop


def check_reaches(t, stop, rel=1e-6):
    """Fail a record that ends before its bench's stop time (s): its last sample is not final."""
    if not t or t[-1] < stop * (1 - rel):
        end = t[-1] if t else None
        raise MeasureError(f"the record ends at {end!r} s, before the bench's stop time {stop!r} s")


def read_record(path, ncols, log=None):
    """Columns of a record (as read_columns) that must reach the stop time stated in its log."""
    cols = read_columns(path, ncols)
    stop = read_stop(log if log else os.path.join(os.path.dirname(path) or ".", "run.log"))
    check_reaches(cols[0], stop)
    return cols


def _dir_file(args, default):
    if args:
        return args[0]
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("no input file given and SIGNOFF_DIR is not set")
    return os.path.join(d, default)


def main(argv):
    if not argv:
        raise MeasureError("usage: measure.py inl|linereg|enable|step|system [file]")
    what, args = argv[0], argv[1:]
    if what == "inl":
        path = _dir_file(args, "run.log")
        vals = read_named(path, [f"ich_c{k}" for k in range(NCODES)])
        print(f"inl_lsb = {endpoint_inl([vals[f'ich_c{k}'] for k in range(NCODES)]):.6g}")
        print(f"zs_err_pct = {zero_scale_error_pct(vals['ich_c0']):.6g}")
    elif what == "linereg":
        path = _dir_file(args, "run.log")
        vals = read_named(path, ["ich_vlo", "ich_vhi"])
        print(f"dfs_pct = {line_regulation_pct(vals['ich_vlo'], vals['ich_vhi']):.6g}")
    elif what == "enable":
        path = _dir_file(args, "enable.dat")
        log = args[1] if len(args) > 1 else None
        t, i, en = read_record(path, 2, log)
        settle, over = settle_and_overshoot(t, i, enable_edge(t, en))
        print(f"settle_us = {settle * 1e6:.6g}")
        print(f"overshoot_pct = {over:.6g}")
    elif what == "step":
        path = _dir_file(args, "step.dat")
        log = args[1] if len(args) > 1 else None
        t, i, evt = read_record(path, 2, log)
        settle, excursion = step_response(t, i, enable_edge(t, evt))
        print(f"settle_us = {settle * 1e6:.6g}")
        print(f"overshoot_pct = {excursion:.6g}")
    elif what == "system":
        path = _dir_file(args, "system.dat")
        log = args[1] if len(args) > 1 else None
        t, ichg, itest, b0, b1, b2, b3, en = read_record(path, 7, log)
        err, rep, samples = system_errors(t, ichg, itest, [b0, b1, b2, b3], en)
        for c, tq, ic, it in samples:
            print(f"ich_d{c}_ma = {ic * 1e3:.6g}")
        print(f"ichg_err_lsb = {err:.6g}")
        print(f"rep_err_pct = {rep:.6g}")
    else:
        raise MeasureError(f"unknown measurement {what!r}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as e:
        print(f"measure.py: {e}", file=sys.stderr)
        sys.exit(2)
