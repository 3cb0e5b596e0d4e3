#!/usr/bin/python3
# writes doc/plots/training_trace.png from the trace file of link train --trace
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STATES = {0: "reset", 1: "offset calibration", 2: "acquisition", 3: "PRBS check", 4: "ready", 7: "error"}
TRIMS = ["trim_d0", "trim_d1", "trim_e0", "trim_e1"]


def load(path):
    try:
        with open(path) as trace:
            lines = trace.read().splitlines()
    except OSError as error:
        sys.exit(f"plot_training: cannot read {path}: {error}")
    if not lines or not lines[0].startswith("# link model"):
        sys.exit(f"plot_training: {path} does not begin with the link model's provenance line")
    words = []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        try:
            time_ns = float(fields[0])
            values = [int(field) for field in fields[1:]]
        except (ValueError, IndexError):
            sys.exit(f"plot_training: {path}:{number}: not a trace word: '{line}'")
        if (len(values) != 7 or values[0] not in STATES or not 0 <= values[1] <= 15
                or not all(0 <= code <= 127 for code in values[2:])):
            sys.exit(f"plot_training: {path}:{number}: not a trace word: '{line}'")
        if words and time_ns <= words[-1][0]:
            sys.exit(f"plot_training: {path}:{number}: time does not increase")
        words.append([time_ns] + values)
    if len(words) < 10 or 4 not in [word[1] for word in words]:
        sys.exit(f"plot_training: {path}: the trace never reaches ready")
    return lines[0][2:], words


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "training_trace.png"))
    arguments = parser.parse_args()

    source, words = load(arguments.trace)
    time_ns = [word[0] for word in words]
    figure, (codes, trims) = plt.subplots(2, 1, figsize=(8, 6), dpi=90, sharex=True)

    codes.step(time_ns, [word[2] for word in words], where="post", color="tab:blue")
    codes.set_ylabel("sel_data code")
    codes.set_ylim(-0.5, 15.5)
    codes.set_yticks(range(0, 16, 3))
    # the data trims drawn wide and solid, the edge trims dashed on top, so that equal levels stay visible
    styles = [("-", 3.0), ("-", 3.0), ("--", 1.5), ("--", 1.5)]
    for column, name in enumerate(TRIMS):
        trims.step(time_ns, [word[3 + column] for word in words], where="post", label=name,
                   linestyle=styles[column][0], linewidth=styles[column][1])
    trims.step(time_ns, [word[7] for word in words], where="post", label="cos", color="black", linewidth=1.0)
    trims.set_ylabel("trim level, common code")
    trims.set_ylim(-1, 128)
    trims.set_yticks(range(0, 129, 32))
    trims.axhline(64, color="black", linewidth=0.5, alpha=0.5)
    trims.set_xlabel("time from the start of reset (ns)")
    trims.legend(loc="lower right", fontsize=8, ncol=3)

    # the state that STATUS named, shaded behind both panels
    start = 0
    for k in range(1, len(words) + 1):
        if k == len(words) or words[k][1] != words[start][1]:
            end = time_ns[k] if k < len(words) else time_ns[-1]
            for axes in (codes, trims):
                axes.axvspan(time_ns[start], end, color="gray", alpha=0.08 if words[start][1] % 2 else 0.0)
            codes.annotate(STATES[words[start][1]], ((time_ns[start] + end) / 2, 15.8), ha="center", va="bottom",
                           fontsize=7, annotation_clip=False)
            start = k
    for axes in (codes, trims):
        axes.grid(True, alpha=0.3)
    figure.suptitle("Training from reset, one point a word", fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_training: wrote {arguments.output}")


if __name__ == "__main__":
    main()
