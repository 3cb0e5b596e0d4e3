#!/usr/bin/env python3
"""Writes a synthetic characterisation for the model's tests: pulse.txt, slicer_offset.txt,
clock_edges.txt and ctle_offset.txt in this folder. The figures are made up to resemble a typical run and come from
no simulation."""
import math
import os

here = os.path.dirname(os.path.abspath(__file__))
header = "# synthetic characterisation for tests, written by tests/cases/model_synthetic/make.py\n"


def pulse(t):
    # main cursor 62.5 ps wide at 700 ps, a first post-cursor and a slow tail
    main = 150.0 * math.exp(-((t - 700.0) / 32.0) ** 2)
    post = 25.0 * math.exp(-((t - 765.0) / 40.0) ** 2)
    pre = -6.0 * math.exp(-((t - 640.0) / 20.0) ** 2)
    tail = 8.0 * math.exp(-(t - 760.0) / 250.0) * (1 - math.exp(-(t - 760.0) / 30.0)) if t > 760.0 else 0.0
    return main + post + pre + tail


with open(os.path.join(here, "pulse.txt"), "w") as out:
    out.write(header)
    out.write("corner tt_0p70v_25c\nboost 6\nseed 1\nui_ps 62.5\nidle_mv 8.0\nlaunch_ps 1000\namplitude_mv 400\nsaturation_mv none\n")
    times = [2.0 * i for i in range(1501)]
    out.write("points %d\n" % len(times))
    for t in times:
        out.write("%.1f %.5f\n" % (t, pulse(t)))

offsets = {"d0": 12.0, "d1": -7.0, "e0": 3.0, "e1": -15.0}
with open(os.path.join(here, "slicer_offset.txt"), "w") as out:
    out.write(header)
    out.write("corner tt_0p70v_25c\nseed 1\n# slicer level threshold_mv\n")
    for name, offset in offsets.items():
        for level in (0, 32, 63, 64, 96, 127):
            out.write("%s %d %.3f\n" % (name, level, offset - 2.4 * (level - 63.5)))

# 2.5 mV a code, through the pulse's idle level at code 64
with open(os.path.join(here, "ctle_offset.txt"), "w") as out:
    out.write(header)
    out.write("corner tt_0p70v_25c\nseed 1\nboost 6\n# code idle_mv\n")
    for code in (0, 32, 64, 96, 127):
        out.write("%d %.3f\n" % (code, 8.0 + 2.5 * (code - 64)))

with open(os.path.join(here, "clock_edges.txt"), "w") as out:
    out.write(header)
    out.write("corner tt_0p70v_25c\nseed 1\nperiod_ps 125\n# code data_p_ps data_n_ps edge_p_ps edge_n_ps\n")
    for code in range(16):
        data_p = (105.0 + 7.8125 * code + 30.0 + 0.3 * math.sin(code)) % 125.0
        data_n = (data_p + 62.5 + 0.4) % 125.0
        edge_p = (data_p + 0.6) % 125.0
        edge_n = (data_n + 0.2) % 125.0
        out.write("%d %.3f %.3f %.3f %.3f\n" % (code, data_p, data_n, edge_p, edge_n))
    out.write("aperture_ps d0 3.6 d1 3.8 e0 3.7 e1 3.9\n")

with open(os.path.join(here, "loop_latency.txt"), "w") as out:
    out.write(header)
    out.write("corner tt_0p70v_25c\nseed 1\ndin_cycles 2\ncode_delay_ps 50\n")
