#!/usr/bin/env python3
"""Makes the committed plots in doc/ from the waveforms of a bench run.

    doc/plots.py tuning RUN/tuning.csv doc/tuning_tt.png "title"
    doc/plots.py lock RUN/wave.txt doc/lock_tt.png "title"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alcove import measure, waveform  # noqa: E402
from alcove.tuning import read_table as read_tuning  # noqa: E402


def tuning(source, target, title):
    bands, vtune, frequency = read_tuning(source)
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for row in frequency:
        axes.plot(vtune, row / 1e9, ".-", color="tab:blue", linewidth=0.8, markersize=3)
    axes.axhline(7.68, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def lock(source, target, title):
    table = waveform.read_table(source)
    time = table["time"]
    level = table["v(ref)"].max() / 2
    ref = measure.crossings(time, table["v(ref)"], level)
    fb = measure.crossings(time, table["v(fb)"], level)
    ref = ref[(ref > fb[0] - 2e-9) & (ref < fb[-1] + 2e-9)]
    errors = measure.phase_errors(ref, fb)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(time * 1e9, table["v(vtune)"], color="tab:blue", linewidth=0.8)
    upper.set_ylabel("vtune (V)")
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    lower.plot(ref * 1e9, errors * 1e12, ".-", color="tab:orange", markersize=2, linewidth=0.6)
    lower.axhline(0, color="black", linewidth=0.5)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("phase error, fb - ref (ps)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    kind, source, target, title = sys.argv[1:5]
    {"tuning": tuning, "lock": lock}[kind](source, target, title)
