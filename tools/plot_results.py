#!/usr/bin/env python3
"""Datasheet curves (make plots): doc/img/*.png from the runs of benches/plots.toml.

    plot_results.py [SPEC] [--system SYSTEM_DAT]

SPEC is the spec folder of `signoff sim benches/plots.toml ... --corner tt --out build/plots`
(default build/plots/spec); each bench's data are in SPEC/<bench>/tt/. Every curve is the
charger at tt, nominal, with the drawn core's extracted netlist:
  codes_tt.png    charge current against code, cell at 0 and 1.2 V           (plot_codes)
  inl_tt.png      INL against code, endpoint fit                              (plot_codes)
  vcell_tt.png    charge current against cell voltage, codes 0, 7, 15         (plot_vcell)
  linereg_tt.png  full-scale current against the supply                       (plot_linereg)
  enable_tt.png   charge current after enable, codes 0 and 15                 (plot_enable)
  loop_tt.png     loop gain and phase, codes 0 and 15                         (plot_loop)
  replica_tt.png  replica error against code                                  (plot_replica)
  system_tt.png   the whole charger in test mode, only with --system (a system.dat of
                  `signoff sim signoff/charger.toml system --corner tt`)
Every data file is read and checked before anything is drawn; a missing or garbled one stops
the script with its name. The figures read off each curve are printed.
"""
import datetime
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

OUT = "doc/img"
CODES = list(range(16))
VCELL_CODES = (0, 7, 15)
VCELL_SUPPLIES = ("3.0", "3.3")
LINEREG_CELLS = ("0", "0.6", "1.2")
LOOP_CODES = (0, 15)
ENABLE_CODES = (0, 15)


# ---- readers: each returns checked numbers or raises MeasureError ----

def read_codes(path, ncols):
    """A table over the 16 codes: returns [codes, col1, col2, ...]; codes must read 0..15."""
    cols = measure.read_columns(path, ncols)
    if [round(c) for c in cols[0]] != CODES or any(abs(c - round(c)) > 1e-6 for c in cols[0]):
        raise MeasureError(f"{path}: the first column is not the codes 0..15")
    return cols


def read_sweep(path, ncols, start, stop):
    """A sweep from start to stop (rising x): returns [x, y1, ...]."""
    cols = measure.read_columns(path, ncols)
    x = cols[0]
    if any(b <= a for a, b in zip(x, x[1:])):
        raise MeasureError(f"{path}: the swept value is not rising")
    if abs(x[0] - start) > 1e-6 * max(1.0, abs(start)) or abs(x[-1] - stop) > 1e-6 * max(1.0, abs(stop)):
        raise MeasureError(f"{path}: sweep runs {x[0]:g}..{x[-1]:g}, expected {start:g}..{stop:g}")
    return cols


def read_ramp(path, start_s=40e-6, end_s=940e-6, top=3.6):
    """A cell ramp (time, I(cell), V(cell)) held at its top after end_s.

    Returns (V, I) from start_s to end_s, V rising 0 -> top, and the current at the record's end.
    """
    t, i, v = measure.read_columns(path, 2)
    if t[-1] < end_s:
        raise MeasureError(f"{path}: the record ends at {t[-1] * 1e6:g} us, before the ramp's end")
    i_end = i[-1]
    pts = [(vk, ik) for tk, ik, vk in zip(t, i, v) if start_s <= tk <= end_s * (1 + 1e-9)]
    if len(pts) < 3:
        raise MeasureError(f"{path}: no ramp after {start_s * 1e6:g} us")
    v, i = [p[0] for p in pts], [p[1] for p in pts]
    if any(b < a - 1e-9 for a, b in zip(v, v[1:])) or abs(v[0]) > 1e-3 or abs(v[-1] - top) > 1e-3:
        raise MeasureError(f"{path}: the cell does not rise from 0 to {top:g} V")
    return v, i, i_end


def run_date(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")


# ---- figures read off the curves ----

def inl_per_code(i):
    """INL of each code in LSB against the line through the first and last code."""
    measure.endpoint_inl(i)                 # checks the count, finiteness and a rising transfer
    lsb = (i[-1] - i[0]) / 15
    return [(i[k] - (i[0] + k * lsb)) / lsb for k in CODES]


def dropout(v, i, vdd, band=0.01):
    """VDD less the highest cell voltage up to which the current stays within band of I(v[0])."""
    i0 = i[0]
    if not i0 > 0:
        raise MeasureError(f"current at the sweep's start not positive: {i0!r}")
    last = None
    for vk, ik in zip(v, i):
        if abs(ik - i0) > band * i0:
            break
        last = vk
    if last is None or last >= v[-1]:
        raise MeasureError("the current never leaves its band: no dropout within the sweep")
    return vdd - last


def crossing_down(x, y, level):
    """First x (log-interpolated) at which y falls through level."""
    for k in range(1, len(x)):
        if y[k - 1] >= level > y[k]:
            f = (y[k - 1] - level) / (y[k - 1] - y[k])
            return 10 ** (math.log10(x[k - 1]) + f * (math.log10(x[k]) - math.log10(x[k - 1])))
    raise MeasureError(f"the curve never falls through {level}")


def ugf_and_pm(f, gain_db, phase_deg):
    """Unity-gain frequency (Hz) and phase margin (deg, 180 + phase at the UGF)."""
    ugf = crossing_down(f, gain_db, 0.0)
    ph = measure.interp([math.log10(x) for x in f], phase_deg, math.log10(ugf))
    return ugf, 180.0 + ph


def replica_error_pct(ichg, itest):
    """(1000 I(TEST) - Ichg) / Ichg in %, code by code."""
    if any(not c > 0 for c in ichg):
        raise MeasureError("charge current not positive at some code")
    return [100.0 * (1000.0 * t - c) / c for c, t in zip(ichg, itest)]


# ---- loading every run ----

def load(spec, system=None):
    def p(bench, name):
        return os.path.join(spec, bench, "tt", name)

    d = {"date": {}}
    path = p("plot_codes", "codes.dat")
    d["codes"] = read_codes(path, 2)
    d["date"]["plot_codes"] = run_date(path)
    d["inl"] = [inl_per_code(d["codes"][1]), inl_per_code(d["codes"][2])]

    d["vcell"] = {}
    for s in VCELL_SUPPLIES:
        for c in VCELL_CODES:
            path = p("plot_vcell", f"vcell_c{c}_vdd{s}.dat")
            d["vcell"][(c, s)] = read_ramp(path)
    d["date"]["plot_vcell"] = run_date(path)

    path = p("plot_linereg", "linereg.dat")
    v, *cols = read_sweep(path, 3, 3.0, 3.6)
    d["linereg"] = {vb: (v, i) for vb, i in zip(LINEREG_CELLS, cols)}
    d["date"]["plot_linereg"] = run_date(path)

    d["enable"] = {}
    for c in ENABLE_CODES:
        path = p("plot_enable", f"enable_c{c}.dat")
        t, i, en = measure.read_columns(path, 2)
        edge = measure.enable_edge(t, en)
        settle, over = measure.settle_and_overshoot(t, i, edge)
        d["enable"][c] = (t, i, edge, settle, over)
    d["date"]["plot_enable"] = run_date(path)

    d["loop"] = {}
    for c in LOOP_CODES:
        path = p("plot_loop", f"loop_c{c}.dat")
        f, g, ph = read_sweep(path, 2, 0.01, 100e6)
        d["loop"][c] = (f, g, ph) + ugf_and_pm(f, g, ph)
    d["date"]["plot_loop"] = run_date(path)

    path = p("plot_replica", "replica.dat")
    _, i0, t0, i12, t12 = read_codes(path, 4)
    d["replica"] = (replica_error_pct(i0, t0), replica_error_pct(i12, t12))
    d["date"]["plot_replica"] = run_date(path)

    if system:
        t, ichg, itest, b0, b1, b2, b3, en = measure.read_columns(system, 7)
        _, _, samples = measure.system_errors(t, ichg, itest, [b0, b1, b2, b3], en)
        d["system"] = (t, ichg, itest, samples)
        d["date"]["system"] = run_date(system)
    return d


# ---- drawing ----

def figure():
    fig, ax = plt.subplots(figsize=(600 / 90, 340 / 90), dpi=90)
    ax.grid(True, alpha=0.3)
    return fig, ax


def finish(fig, ax, title, run, date, name, xlabel, ylabel, legend="best"):
    ax.set_xlabel(xlabel, fontsize=8)
    ax.set_ylabel(ylabel, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(title, fontsize=9)
    if legend:
        ax.legend(fontsize=7, loc=legend)
    fig.text(0.01, 0.01, f"tt, extracted core, nominal; {run}; {date}", fontsize=6.5, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(os.path.join(OUT, name))
    plt.close(fig)


def sim(bench):
    return f"signoff sim benches/plots.toml {bench} --corner tt"


def draw_codes(d):
    c, i0, i12 = d["codes"]
    fig, ax = figure()
    ax.plot(CODES, [(k + 1) * 0.625 for k in CODES], color="0.6", lw=3, alpha=0.5, label="(n + 1) x 0.625 mA")
    ax.plot(CODES, [x * 1e3 for x in i0], "o-", ms=3, lw=1, label="cell at 0 V")
    ax.plot(CODES, [x * 1e3 for x in i12], "s--", ms=3, lw=1, label="cell at 1.2 V")
    finish(fig, ax, f"Charge current against code (full scale {i0[-1] * 1e3:.3f} / {i12[-1] * 1e3:.3f} mA)",
           sim("plot_codes"), d["date"]["plot_codes"], "codes_tt.png", "code", "charge current (mA)", "upper left")


def draw_inl(d):
    fig, ax = figure()
    for inl, label, style in zip(d["inl"], ("cell at 0 V", "cell at 1.2 V"), ("o-", "s--")):
        ax.plot(CODES, inl, style, ms=3, lw=1, label=f"{label}: worst {max(abs(x) for x in inl):.2g} LSB")
    ax.axhline(0, color="0.5", lw=0.8)
    finish(fig, ax, "INL against code, endpoint fit (limit 0.5 LSB)", sim("plot_codes"),
           d["date"]["plot_codes"], "inl_tt.png", "code", "INL (LSB)")


def draw_vcell(d):
    fig, ax = figure()
    colors = {0: "C0", 7: "C1", 15: "C2"}
    for (c, s), (v, i, _) in sorted(d["vcell"].items()):
        ax.plot(v, [x * 1e3 for x in i], color=colors[c], ls="-" if s == "3.3" else "--", lw=1.2,
                label=f"code {c}, VDD {s} V")
    drop = [dropout(*d["vcell"][(15, s)][:2], float(s)) for s in VCELL_SUPPLIES]
    held = [min(d["vcell"][(c, s)][2] for c in VCELL_CODES) for s in VCELL_SUPPLIES]
    ax.text(0.98, 0.5, "cell held at 3.6 V:\n" + "\n".join(
            f"VDD {s} V: {h * 1e6:.2f} uA" if abs(h) >= 1e-6 else f"VDD {s} V: {h * 1e9:.2f} nA"
            for s, h in zip(VCELL_SUPPLIES, held)),
            transform=ax.transAxes, ha="right", va="center", fontsize=7)
    finish(fig, ax, "Charge current against cell voltage, cell rising at 4 mV/us (stops at VDD - "
           f"{min(drop):.2f} V: open-cell guard)", sim("plot_vcell"), d["date"]["plot_vcell"],
           "vcell_tt.png", "cell voltage (V)", "charge current (mA)", "center left")


def draw_linereg(d):
    fig, ax = figure()
    for (vb, (v, i)), style in zip(d["linereg"].items(), ("o-", "s--", "^:")):
        dfs = measure.line_regulation_pct(i[0], i[-1])
        ax.plot(v, [100 * (x - i[0]) / 10e-3 for x in i], style, ms=3, lw=1.2,
                label=f"cell at {vb} V: {i[0] * 1e3:.4f} mA at 3.0 V, {dfs:.4f} % to 3.6 V")
    finish(fig, ax, "Full-scale current (code 15) against the supply (limit 1 % of 10 mA)",
           sim("plot_linereg"), d["date"]["plot_linereg"], "linereg_tt.png", "VDD (V)",
           "change from 3.0 V (% of 10 mA)", "upper left")


def draw_enable(d):
    fig, ax = figure()
    for c, (t, i, edge, settle, over) in d["enable"].items():
        ax.plot([(x - edge) * 1e6 for x in t], [y / i[-1] for y in i], lw=1.2,
                label=f"code {c} ({i[-1] * 1e3:.3f} mA): settles in {settle * 1e6:.1f} us, "
                      f"overshoot {max(over, 0):.2f} %")
    ax.axhspan(0.99, 1.01, color="g", alpha=0.15, label="+-1 % of final")
    ax.set_xlim(-2, 40)
    ax.set_ylim(-0.1, 1.15)
    finish(fig, ax, "Charge current after the EN edge, cell at 0.6 V", sim("plot_enable"),
           d["date"]["plot_enable"], "enable_tt.png", "time after the EN edge (us)",
           "charge current / final", "lower right")


def draw_loop(d):
    fig, ax = figure()
    ax2 = ax.twinx()
    for c, (f, g, ph, ugf, pm) in d["loop"].items():
        line, = ax.semilogx(f, g, lw=1.2, label=f"code {c}: UGF {ugf / 1e3:.1f} kHz, PM {pm:.1f} deg")
        ax2.semilogx(f, ph, lw=1, ls="--", color=line.get_color())
    ax.axhline(0, color="0.5", lw=0.8)
    ax2.set_ylabel("phase (deg, dashed)", fontsize=8)
    ax2.tick_params(labelsize=7)
    finish(fig, ax, "Loop gain (solid) and phase (dashed), cell at 0.6 V", sim("plot_loop"),
           d["date"]["plot_loop"], "loop_tt.png", "frequency (Hz)", "loop gain (dB)", "lower left")


def draw_replica(d):
    fig, ax = figure()
    for err, label, style in zip(d["replica"], ("cell at 0 V", "cell at 1.2 V"), ("o-", "s--")):
        ax.plot(CODES, err, style, ms=3, lw=1, label=f"{label}: {min(err):+.2f}..{max(err):+.2f} %")
    ax.axhline(0, color="0.5", lw=0.8)
    finish(fig, ax, "Replica error, (1000 I(TEST) - Ichg) / Ichg, TEST at 1.0 V (limit +-3 %)",
           sim("plot_replica"), d["date"]["plot_replica"], "replica_tt.png", "code", "error (%)")


def draw_system(d):
    t, ichg, itest, samples = d["system"]
    fig, ax = figure()
    ax.plot([x * 1e6 for x in t], [y * 1e3 for y in ichg], lw=1.2, label="charge current")
    ax.plot([x * 1e6 for x in t], [y * 1e6 for y in itest], lw=0.8, ls="--", label="TEST current x 1000")
    for c, tq, ic, _ in samples:
        ax.plot([tq * 1e6], [ic * 1e3], "o", color="k", ms=4)
        ax.annotate(f"code {c}: {ic * 1e3:.4f} mA", (tq * 1e6, ic * 1e3), textcoords="offset points",
                    xytext=(-95, 6), fontsize=7)
    ax.set_ylim(-0.2, 3.0)      # clips the TEST spike as RSEL closes at test-mode entry
    finish(fig, ax, "Test mode, codes 0-3 (dots: end of each dwell)",
           "signoff sim signoff/charger.toml system --corner tt", d["date"]["system"], "system_tt.png",
           "time (us)", "mA", "upper left")


def report(d):
    c, i0, i12 = d["codes"]
    print(f"codes: full scale {i0[-1] * 1e3:.4f} mA (cell 0 V), {i12[-1] * 1e3:.4f} mA (1.2 V); "
          f"code 0 {i0[0] * 1e3:.4f} / {i12[0] * 1e3:.4f} mA")
    print(f"inl: worst {max(abs(x) for x in d['inl'][0]):.4f} LSB (0 V), {max(abs(x) for x in d['inl'][1]):.4f} LSB (1.2 V)")
    for (c, s), (v, i, i_end) in sorted(d["vcell"].items()):
        print(f"vcell: code {c}, VDD {s} V: leaves 1 % at VDD - {dropout(v, i, float(s)) * 1e3:.0f} mV; "
              f"least {min(i) * 1e6:.4g} uA on the ramp; {i_end * 1e6:.4g} uA held at 3.6 V")
    for vb, (v, i) in d["linereg"].items():
        print(f"linereg: cell {vb} V: {i[0] * 1e3:.4f} -> {i[-1] * 1e3:.4f} mA, "
              f"{measure.line_regulation_pct(i[0], i[-1]):.4f} % of 10 mA")
    for c, (t, i, edge, settle, over) in d["enable"].items():
        print(f"enable: code {c}: final {i[-1] * 1e3:.4f} mA, settle {settle * 1e6:.2f} us, overshoot {over:.3f} %")
    for c, (f, g, ph, ugf, pm) in d["loop"].items():
        print(f"loop: code {c}: UGF {ugf / 1e3:.2f} kHz, PM {pm:.2f} deg, low-frequency gain {g[0]:.1f} dB")
    for vb, err in zip(("0", "1.2"), d["replica"]):
        print(f"replica: cell {vb} V: {min(err):+.3f}..{max(err):+.3f} % (code 0 {err[0]:+.3f}, code 15 {err[15]:+.3f})")


def main(argv):
    args = list(argv)
    system = None
    if "--system" in args:
        k = args.index("--system")
        if k + 1 >= len(args):
            raise MeasureError("--system needs a system.dat path")
        system = args[k + 1]
        del args[k:k + 2]
    spec = args[0] if args else "build/plots/spec"
    d = load(spec, system)
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_codes, draw_inl, draw_vcell, draw_linereg, draw_enable, draw_loop, draw_replica):
        draw(d)
    if system:
        draw_system(d)
    report(d)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as e:
        sys.exit(f"plot_results.py: {e}; run `make plots` (signoff sim benches/plots.toml) first")
