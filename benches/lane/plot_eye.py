#!/usr/bin/env python3
"""Writes doc/plots/lane_ctle_eye.png from the CTLE output of one lane run.

usage: plot_eye.py LANE_CTLE_TXT TITLE [OUTPUT]
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 62.5e-12
SETTLE = 2.5e-9


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    path, title = sys.argv[1], sys.argv[2]
    output = sys.argv[3] if len(sys.argv) > 3 else "doc/plots/lane_ctle_eye.png"

    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        time = data[:, 0]
        positive = data[:, names.index("v(xlane.ctlep)")]
        negative = data[:, names.index("v(xlane.ctlen)")]
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"plot_eye: cannot read the CTLE output from {path}: {error}")
    if len(time) < 2:
        sys.exit(f"plot_eye: {path} holds no waveform")

    # uniform grid, two unit intervals a trace
    grid = np.arange(SETTLE, time[-1], UI / 64)
    differential = np.interp(grid, time, positive - negative) * 1e3
    per_trace = 128
    traces = len(differential) // per_trace
    if traces == 0:
        sys.exit(f"plot_eye: {path} ends before two unit intervals after {SETTLE * 1e9:g} ns")
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    phase = np.arange(per_trace) * (UI / 64) * 1e12
    for k in range(traces):
        axes.plot(phase, differential[k * per_trace:(k + 1) * per_trace], color="tab:blue", alpha=0.25, lw=0.8)
    axes.set_xlabel("time within two unit intervals (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_eye: wrote {output}")


if __name__ == "__main__":
    main()
