#!/usr/bin/env python3
"""Charge current at each of the 16 codes, from inl bench logs, as a table.

Usage: code_table.py RUN_LOG [RUN_LOG ...]   (one column for each log, e.g. cell 0 V and 1.2 V)
Each row gives the ideal (n + 1) x 0.625 mA and each log's current and its error in LSB.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import LSB_A, NCODES, MeasureError, read_named  # noqa: E402


def code_rows(logs):
    """[(code, ideal_A, [(current_A, error_LSB) for each log])]; every log must hold 16 codes."""
    if not logs:
        raise MeasureError("no inl run log given")
    columns = [read_named(p, [f"ich_c{k}" for k in range(NCODES)]) for p in logs]
    rows = []
    for k in range(NCODES):
        ideal = (k + 1) * LSB_A
        rows.append((k, ideal, [(c[f"ich_c{k}"], (c[f"ich_c{k}"] - ideal) / LSB_A) for c in columns]))
    return rows


def main(argv):
    rows = code_rows(argv)
    print("code  ideal mA" + "".join(f"   {os.path.basename(os.path.dirname(p)) or p:>24}" for p in argv))
    print("              " + "".join(f"   {'current, error vs ideal':>24}" for _ in argv))
    for k, ideal, cells in rows:
        print(f"{k:4d}  {ideal * 1e3:8.4f}" + "".join(f"   {i * 1e3:9.4f} mA {e:+7.3f} LSB" for i, e in cells))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as e:
        print(f"code_table.py: {e}", file=sys.stderr)
        sys.exit(2)
