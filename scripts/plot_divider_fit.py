#!/usr/bin/env python3
"""Predicted and measured locking range against injection amplitude, from the
divider_fit.csv of a divider_fit bench run."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_rows(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"no rows in {path}")
    return rows


def main(folder, output, title):
    rows = read_rows(os.path.join(folder, "divider_fit.csv"))
    amplitude = [float(row["amplitude_mv"]) for row in rows]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.fill_between(amplitude, [float(row["predicted_low_ghz"]) for row in rows],
                      [float(row["predicted_high_ghz"]) for row in rows],
                      color="tab:blue", alpha=0.2, label="predicted, equations 17 and 18")
    for side in ("low", "high"):
        measured = [float(row[f"measured_{side}_ghz"]) for row in rows]
        locked = [float(row[f"{side}_locked_ghz"]) if row[f"{side}_locked_ghz"] else float("nan") for row in rows]
        unlocked = [float(row[f"{side}_unlocked_ghz"]) if row[f"{side}_unlocked_ghz"] else float("nan")
                    for row in rows]
        axes.plot(amplitude, measured, color="tab:red", marker="o",
                  label="measured end (bracket midpoint)" if side == "low" else None)
        axes.scatter(amplitude, locked, color="tab:green", marker="^", s=18,
                     label="outermost run locked" if side == "low" else None)
        axes.scatter(amplitude, unlocked, color="black", marker="x", s=18,
                     label="innermost run not locked" if side == "low" else None)
    for row, value in zip(rows, amplitude):
        axes.annotate(f"{float(row['gap_pct']):.0f}%", (value, float(row["predicted_high_ghz"])),
                      textcoords="offset points", xytext=(0, 4), ha="center", fontsize=7)
    axes.set_xlabel("injection amplitude at the source, 100 ohm (mV)")
    axes.set_ylabel("injection frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_divider_fit.py RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
