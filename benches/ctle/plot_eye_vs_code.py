#!/usr/bin/python3
# writes doc/plots/ctle_eye_vs_code.png from the table of eye_code_table.py
import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(BENCH))
CORNER = re.compile(r"(tt|ss|ff)_[0-9]+p[0-9]+v_m?[0-9]+c")
COLOURS = {"tt": "tab:green", "ss_125c": "tab:red", "ss_m40c": "tab:blue", "ff": "tab:orange"}
HEIGHT_MV = 60
WIDTH_UI = 0.35


def fail(message):
    sys.exit(f"plot_eye_vs_code: {message}")


def load(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")

    series = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 6:
            fail(f"{path}:{number}: {len(fields)} fields, not corner wscale code height width source")
        corner, scale, code, height, width, _ = fields
        if not CORNER.fullmatch(corner):
            fail(f"{path}:{number}: '{corner}' is not a corner name")
        try:
            scale, code, height, width = float(scale), int(code), float(height), float(width)
        except ValueError:
            fail(f"{path}:{number}: '{line}' has a field that is not a number")
        if not all(math.isfinite(value) for value in (scale, height, width)) or scale <= 0:
            fail(f"{path}:{number}: '{line}' has a value out of range")
        if not 0 <= code <= 7 or not 0 <= width <= 1:
            fail(f"{path}:{number}: code {code} or width {width} UI out of range")
        points = series.setdefault((corner, scale), {})
        if code in points:
            fail(f"{path}:{number}: {corner}, wscale {scale:g}, code {code} given twice")
        points[code] = (height, width)

    if not series:
        fail(f"{path} holds no eye")
    for (corner, scale), points in series.items():
        if sorted(points) != list(range(8)):
            fail(f"{path}: {corner}, wscale {scale:g} does not have all eight codes")
    return series


def colour(corner):
    process, _, temperature = corner.split("_")
    return COLOURS.get(f"{process}_{temperature}", COLOURS.get(process, "black"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="?", default=os.path.join(BENCH, "eye_vs_code.txt"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "ctle_eye_vs_code.png"))
    arguments = parser.parse_args()

    series = load(arguments.data)
    codes = list(range(8))
    figure, (height_axes, width_axes) = plt.subplots(1, 2, figsize=(10, 4.5), dpi=100)
    for (corner, scale), points in series.items():
        style = dict(color=colour(corner), linestyle="-" if scale == 1 else "--",
                     marker="o" if scale == 1 else "s", markersize=4, linewidth=1.2,
                     label=f"{corner}, wscale {scale:g}")
        height_axes.plot(codes, [points[code][0] for code in codes], **style)
        width_axes.plot(codes, [points[code][1] for code in codes], **style)

    # the specification's eye holds at the slow corners
    height_axes.axhline(HEIGHT_MV, color="gray", linestyle=":", linewidth=1)
    width_axes.axhline(WIDTH_UI, color="gray", linestyle=":", linewidth=1)
    height_axes.annotate(f"{HEIGHT_MV} mVppd", (0, HEIGHT_MV), textcoords="offset points", xytext=(2, 4),
                         color="gray")
    width_axes.annotate(f"{WIDTH_UI} UI", (0, WIDTH_UI), textcoords="offset points", xytext=(2, 4), color="gray")

    height_axes.set_ylabel("eye height (mVppd)")
    width_axes.set_ylabel("eye width (UI)")
    width_axes.set_ylim(0, 1)
    for axes in (height_axes, width_axes):
        axes.set_xlabel("boost code")
        axes.set_xticks(codes)
        axes.grid(True, alpha=0.3)
    width_axes.legend(loc="upper left", fontsize=8)
    figure.suptitle("Eye at the CTLE output, schematic, frontend_eye, PRBS-7 through the board channel")
    figure.tight_layout()

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_eye_vs_code: wrote {arguments.output}")


if __name__ == "__main__":
    main()
