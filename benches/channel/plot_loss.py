#!/usr/bin/python3
# writes doc/plots/channel_loss.png from the AC deck channel_ac.sp
import argparse
import os
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(BENCH))


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_loss: cannot read {path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < 100:
        sys.exit(f"plot_loss: {path} is not a loss table")
    return data


def run_deck():
    deck = os.path.join(BENCH, "channel_ac.sp")
    with tempfile.TemporaryDirectory(prefix="channel_loss_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        path = os.path.join(folder, "channel_loss.txt")
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"plot_loss: ngspice failed on {deck}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return load(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", help="loss table written by channel_ac.sp, instead of running it")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "channel_loss.png"))
    arguments = parser.parse_args()

    data = load(arguments.data) if arguments.data else run_deck()
    frequency, loss = data[:, 0] / 1e9, data[:, 1]

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    shown = frequency <= 32
    axes.plot(frequency[shown], -loss[shown], color="tab:blue", label="SDD21, board_channel")
    for marker in (1, 4, 8):
        value = np.interp(marker, frequency, loss)
        axes.plot(marker, -value, "o", color="tab:red")
        axes.annotate(f"{-value:.1f} dB at {marker} GHz", (marker, -value), textcoords="offset points",
                      xytext=(8, 6))
    axes.axvline(8, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Board channel, ngspice AC, 50 ohm per leg source and load")
    axes.set_xlim(0, 32)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()

    os.makedirs(os.path.dirname(arguments.output), exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_loss: wrote {arguments.output}")


if __name__ == "__main__":
    main()
