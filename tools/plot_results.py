#!/usr/bin/env python3
"""Datasheet plots from a finished `signoff run signoff/charger.toml` (make plots).

Reads the run folders under build/signoff/charger/spec (or $PLOT_SPEC) and writes doc/img/*.png:
  system_tt.png    the whole charger in test mode at tt: charge current over the first four dwells
  enable_tt.png    charge current after enable at codes 0 and 15, tt, cell at 0.6 V
  inl_tt.png       INL of each code (endpoint fit) for the 16 mismatch samples at tt, cell at 0 V
The core is its extracted netlist in every plot. A missing run folder or file stops it with
an error.
"""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SPEC = os.environ.get("PLOT_SPEC", "build/signoff/charger/spec")
OUT = "doc/img"


def need(path):
    if not os.path.exists(path):
        sys.exit(f"plot_results.py: {path} is missing: run `signoff run signoff/charger.toml` first")
    return path


def figure():
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    ax.grid(True, alpha=0.3)
    return fig, ax


def finish(fig, ax, xlabel, ylabel, title, legend, name):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    if legend:
        ax.legend(fontsize=7, loc=legend)
    fig.tight_layout()
    fig.savefig(f"{OUT}/{name}")


def system_plot():
    t, ichg, itest, b0, b1, b2, b3, en = measure.read_columns(need(f"{SPEC}/system/tt/system.dat"), 7)
    _, _, samples = measure.system_errors(t, ichg, itest, [b0, b1, b2, b3], en)
    fig, ax = figure()
    ax.plot([x * 1e6 for x in t], [y * 1e3 for y in ichg], lw=1.2, label="charge current")
    ax.plot([x * 1e6 for x in t], [y * 1e6 for y in itest], lw=0.8, ls="--", label="TEST current x 1000")
    for c, tq, ic, _ in samples:
        ax.plot([tq * 1e6], [ic * 1e3], "o", color="k", ms=4)
        ax.annotate(f"code {c}: {ic * 1e3:.4f} mA", (tq * 1e6, ic * 1e3), textcoords="offset points",
                    xytext=(-95, 6), fontsize=7)
    ax.set_ylim(-0.2, 3.0)      # clips the TEST spike as RSEL closes at test-mode entry
    finish(fig, ax, "time (us)", "mA", "Test mode, codes 0-3, tt, extracted core (dots: end of each dwell)",
           "upper left", "system_tt.png")


def enable_plot():
    fig, ax = figure()
    for code in (0, 15):
        runs = sorted(glob.glob(f"{SPEC}/enable/tt_code_{code}_vbat_0.6*/enable.dat"))
        t, i, en = measure.read_columns(need(runs[0] if runs else f"{SPEC}/enable/tt_code_{code}_vbat_0.6/enable.dat"), 2)
        edge = measure.enable_edge(t, en)
        settle, _ = measure.settle_and_overshoot(t, i, edge)
        ax.plot([(x - edge) * 1e6 for x in t], [y / i[-1] for y in i], lw=1.2,
                label=f"code {code}: settles in {settle * 1e6:.1f} us")
    ax.axhspan(0.99, 1.01, color="g", alpha=0.15, label="+-1 % of final")
    ax.set_xlim(-2, 40)
    ax.set_ylim(-0.1, 1.15)     # clips a 2 ns spike at the EN edge (its path is not traced yet)
    finish(fig, ax, "time after the EN edge (us)", "charge current / final",
           "Enable, tt, cell at 0.6 V, extracted core, first mismatch sample", "lower right", "enable_tt.png")


def inl_plot():
    runs = sorted(glob.glob(f"{SPEC}/inl/tt_vbat_0_sample_*/run.log"))
    if not runs:
        need(f"{SPEC}/inl/tt_vbat_0_sample_1/run.log")
    fig, ax = figure()
    worst = 0.0
    for path in runs:
        vals = measure.read_named(path, [f"ich_c{k}" for k in range(16)])
        i = [vals[f"ich_c{k}"] for k in range(16)]
        lsb = (i[-1] - i[0]) / 15
        inl = [(i[k] - (i[0] + k * lsb)) / lsb for k in range(16)]
        worst = max(worst, measure.endpoint_inl(i))
        ax.plot(range(16), inl, lw=0.8, marker=".", ms=3)
    finish(fig, ax, "code", "INL (LSB, endpoint fit)",
           f"INL, tt, cell at 0 V, {len(runs)} mismatch samples, extracted core (worst {worst:.3f} LSB; limit 0.5)",
           None, "inl_tt.png")


def main():
    os.makedirs(OUT, exist_ok=True)
    system_plot()
    enable_plot()
    inl_plot()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as e:
        sys.exit(f"plot_results.py: {e}")
