#!/usr/bin/env python3
"""Lock transient plot from a lock bench run folder: vctrl and the
REF-to-FB edge error against time."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from nqc import edges  # noqa: E402


def main(folder, output, title):
    time, waves = edges.read_columns(os.path.join(folder, "loop.dat"), ["ref", "fb", "idd", "vctrl", "nz"])
    reference, errors = [], []
    with open(os.path.join(folder, "errors.csv")) as handle:
        next(handle)
        for line in handle:
            edge, error = line.split(",")
            reference.append(float(edge) * 1e9)
            errors.append(float(error) * 1e12)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    stride = max(1, len(time) // 20000)
    upper.plot([moment * 1e9 for moment in time[::stride]], waves["vctrl"][::stride], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(reference, errors, marker="o", markersize=3)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("FB minus REF edge (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    upper.set_title(title)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png TITLE")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
