#!/usr/bin/env python3
"""Charge curve of the model: cell voltage and current against time."""
import datetime
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curve(path):
    """time (s), cell voltage (V) and current (mA) from the model's charge.dat."""
    if not os.path.exists(path):
        raise ValueError(f"{path} is missing: run `make model` first")
    t, v, i = [], [], []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            try:
                a, b, c = (float(x) for x in line.split())
            except ValueError:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            t.append(a)
            v.append(b)
            i.append(c)
    if len(t) < 10:
        raise ValueError(f"{path} holds fewer than ten points")
    return t, v, i


def main(src, dst):
    try:
        t, v, i = read_curve(src)
    except ValueError as e:
        sys.exit(f"plot_charge.py: {e}")
    day = datetime.date.fromtimestamp(os.path.getmtime(src)).isoformat()
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    ax.grid(True, alpha=0.3)
    minutes = [x / 60 for x in t]
    ax.plot(minutes, v, color="C0")
    ax.set_xlabel("time (min)")
    ax.set_ylabel("cell voltage (V)", color="C0")
    ax2 = ax.twinx()
    ax2.plot(minutes, i, color="C1")
    ax2.set_ylabel("charge current (mA)", color="C1")
    ax2.set_ylim(0, 12)
    ax.set_title(f"30 F cell at code 15: model, tt, make model, {day}", fontsize=9)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_charge.py charge.dat out.png")
    main(sys.argv[1], sys.argv[2])
