# Front end: the common offset trim lowers the gain and the linear output

With `ctle_offset` on the second stage's outputs at code 64, the front end at ss_0p665v_125c compresses at 250.6 mVppd at boost code 7 and below 300 mVppd at every code from 4 up (292.6, 285.0, 264.5 and 250.6 mVppd), against at least 300 mVppd. Before the trim the same bench gave 355 to 301 mVppd for those codes. The DC gain at code 0 fell from 4.0 to 2.6 dB there, and the boost of code 7 at 8 GHz with doubled wires from 12.3 to 11.7 dB, against at least 12 dB. At ff_0p735v_m40c every code still meets 300 mVppd (338.7 mVppd at code 7, 384 before) and code 7 gives 14.9 dB of boost.

The eye at the CTLE output stays open: code 6 at ss_0p665v_125c gave 258.6 mVppd and 0.814 UI with single wires and 237.3 mVppd and 0.806 UI with doubled wires (`frontend_eye`), against 299 and 284 mVppd before the trim and the specification's 60 mVppd and 0.35 UI.

The figures are from `frontend_linearity` (wscale 1 and 2 gave equal figures) and `frontend_ac` with the trim and the slicers at code and level 64, one `signoff sim` run a corner and wire load into `build/sim/ctle-lin-<corner>/` and `build/sim/ctle-ac-<corner>/`.

## Cause

Each bit's PMOS push sits between VDD and an output that lies 146 mV below VDD at ss_0p665v_125c, so the push runs at the edge of saturation even at rest and enters triode as its output rises with the signal. At code 64 each output carries half the push, about 0.19 mA at that corner, and its output conductance loads the stage's 300 ohm by about 0.6 mS, which accounts for the 1.4 dB of gain. As the signal raises one output, that side's push loses the rest of its headroom and its conductance grows, so the stage compresses earlier. The push current is set by the range: ±160 mV at the corner of least trim gain needs about 0.17 mA a side there whatever the split between push and sink (failure note "Common offset trim: supply current above 0.3 mA").

The added output capacitance of the steering switches and the push nodes, which the on switch shows to the output, costs a further 0.5 dB of boost at 8 GHz with doubled wires.

## Attempts

Wider push units (two fins a unit) and wider push switches were adopted to keep the common mode within 20 mV over the codes, and they hold the push nearer saturation, but they add capacitance.

A push a third weaker than the sink (a 9-fin push diode) with the reference at 22.5 kohm, to keep the range, lowers the output common mode and leaves the push more headroom. At ss_0p665v_125c it gave 325.9 to 260.6 mVppd over codes 0 to 7 (`frontend_linearity`, single wires), 10 mVppd more at code 7, still short of 300 mVppd, and it was not kept. No design that keeps the range was found that meets the linear output there.

## Proposed fix, not tried

- A sink-only trim does not load the outputs, but it lowers the output common mode by R I / 2 (about 90 mV at the slow corners for the range), which takes the second pair's drain headroom, so it must come with a lower second-stage tail (its rbias) and a check of the slicer's input range.
- A trim on the second stage's source nodes (a steered current between its two tails) works at the pair's gain and away from the outputs' headroom. It changes the cell's pins, which the shared interfaces fix at outp and outn.
- A smaller range, sized from the CTLE's own offset at its output at each corner, lowers the push current in proportion.
