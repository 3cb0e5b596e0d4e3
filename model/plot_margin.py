#!/usr/bin/python3
# writes doc/plots/model_bathtub.png from the data file of link margin --data
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(path):
    try:
        with open(path) as data:
            lines = data.read().splitlines()
    except OSError as error:
        sys.exit(f"plot_margin: cannot read {path}: {error}")
    if not lines or not lines[0].startswith("# link model"):
        sys.exit(f"plot_margin: {path} does not begin with the link model's provenance line")
    trained = [re.fullmatch(r"# trained_code (\d+), ui_ps ([0-9.]+)", line) for line in lines]
    trained = [match for match in trained if match]
    if len(trained) != 1:
        sys.exit(f"plot_margin: {path} names no single trained code and unit interval")
    ui_ps = float(trained[0].group(2))

    points = []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        try:
            offset, code, offset_ps, errors, bits = int(fields[0]), int(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])
        except (ValueError, IndexError):
            sys.exit(f"plot_margin: {path}:{number}: not a margin point: '{line}'")
        if len(fields) != 5 or not 0 <= code <= 15 or bits <= 0 or not 0 <= errors <= bits:
            sys.exit(f"plot_margin: {path}:{number}: not a margin point: '{line}'")
        points.append((offset, code, offset_ps, errors, bits))
    offsets = [point[0] for point in points]
    if len(points) < 3 or 0 not in offsets or offsets != list(range(offsets[0], offsets[0] + len(offsets))):
        sys.exit(f"plot_margin: {path}: the code offsets are not a run of whole steps through 0")
    return lines[0][2:], ui_ps, points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "model_bathtub.png"))
    arguments = parser.parse_args()

    source, ui_ps, points = load(arguments.data)
    bits = min(point[4] for point in points)
    floor = 0.3 / bits
    offset_ui = [point[2] / ui_ps for point in points]
    rate = [point[3] / point[4] for point in points]

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=90)
    axes.semilogy(offset_ui, [max(value, floor) for value in rate], color="tab:blue", linewidth=1)
    clean = [(x, floor) for x, value in zip(offset_ui, rate) if value == 0]
    hit = [(x, value) for x, value in zip(offset_ui, rate) if value > 0]
    if hit:
        axes.plot(*zip(*hit), "o", color="tab:red", label="errors counted")
    if clean:
        axes.plot(*zip(*clean), "v", color="tab:green", label=f"no error in {bits:.0e} bits")
    for point, x in zip(points, offset_ui):
        axes.annotate(str(point[1]), (x, 1.6), ha="center", fontsize=7, color="gray")
    axes.axvline(0, color="gray", linestyle=":", linewidth=1)
    axes.set_ylim(floor / 3, 3)
    axes.set_xlabel("data clock offset from the trained code (UI), codes above")
    axes.set_ylabel("error ratio")
    axes.set_title("Margin scan, data code forced with manual_phase", fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=6, color="gray")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_margin: wrote {arguments.output}")


if __name__ == "__main__":
    main()
