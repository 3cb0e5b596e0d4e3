#!/usr/bin/env python3
"""Writes the synthetic inputs of the plot generators' tests in this folder: lane_ctle.txt in the
layout of the lane deck's CTLE output and channel_loss.txt in the layout of channel_ac.sp's loss
table. The waveforms are made up and come from no simulation."""
import math
import os

here = os.path.dirname(os.path.abspath(__file__))

UI_PS = 62.5
EDGE_PS = 20.0
SWING_V = 0.1
COMMON_V = 0.45


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# NRZ of +-100 mV differential with 20 ps linear edges; only the corners are written, and the
# generator interpolates linearly between them
bits = prbs7(80)
corners = [(0.0, bits[0])]
for n in range(1, len(bits)):
    if bits[n] != bits[n - 1]:
        corners.append((n * UI_PS, bits[n - 1]))
        corners.append((n * UI_PS + EDGE_PS, bits[n]))
corners.append((len(bits) * UI_PS, bits[-1]))

with open(os.path.join(here, "lane_ctle.txt"), "w") as out:
    out.write(" time v(xlane.ctlep) v(xlane.ctlen)\n")
    for time_ps, bit in corners:
        leg = SWING_V if bit else -SWING_V
        out.write(" %.8e %.8e %.8e\n" % (time_ps * 1e-12, COMMON_V + leg / 2, COMMON_V - leg / 2))

# loss in dB growing with the square root of frequency and with frequency, 10 MHz to 40 GHz
with open(os.path.join(here, "channel_loss.txt"), "w") as out:
    out.write("# synthetic loss table for tests, written by tests/cases/plots/make.py\n")
    for k in range(121):
        frequency = 10e6 + k * (40e9 - 10e6) / 120
        gigahertz = frequency / 1e9
        out.write(" %.8e %.8e\n" % (frequency, 1.5 * math.sqrt(gigahertz) + 1.2 * gigahertz))
