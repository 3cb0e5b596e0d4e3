# Front end: the common offset trim lowers the gain and the linear output

With `ctle_offset` on the second stage's outputs at code 64, the front end at ss_0p665v_125c compresses at 216.2 mVppd at boost code 7 and below 300 mVppd at every code (278.1, 277.4, 274.9, 272.2, 253.4, 247.7, 228.8 and 216.2 mVppd for codes 0 to 7), against at least 300 mVppd. Code 7 also misses it at the other corners, at 270.8 mVppd at ss_0p665v_m40c (codes 5 and 6 at 299.8 and 289.4 mVppd), 280.9 mVppd at tt_0p70v_25c and 288.7 mVppd at ff_0p735v_m40c. Before any trim the same bench gave 355 to 301 mVppd for codes 4 to 7 at ss_0p665v_125c, and the binary-weighted trim gave 292.6 to 250.6 mVppd there and met 300 mVppd at every other corner (310 mVppd at code 7 at ss_0p665v_m40c). The DC gain at code 0 at ss_0p665v_125c fell from 4.0 dB before any trim to 2.6 dB with the binary-weighted trim and 1.3 dB with the steering pair. The boost of code 7 at 8 GHz with doubled wires there is 11.9 dB, against at least 12 dB (11.7 dB with the binary-weighted trim, 12.3 dB before any trim), and 12.3 dB with single wires.

The eye at the CTLE output stays open: code 6 at ss_0p665v_125c gave 236.4 mVppd and 0.838 UI with single wires and 223.1 mVppd and 0.832 UI with doubled wires (`frontend_eye` with `FRONTEND_EYE_CODES=6`, into `build/sim/ctle-eye-ss125-w<wscale>/`), against 258.6 and 237.3 mVppd on the binary-weighted trim, 299 and 284 mVppd before any trim and the specification's 60 mVppd and 0.35 UI.

The figures of the steering pair are from `frontend_linearity` and `frontend_ac` with the trim at code 64 and the slicers at level 64, one `signoff sim` run a corner and wire load into `build/sim/ctle-lin-<corner>-w<wscale>/` and `build/sim/ctle-ac-<corner>-w<wscale>/`. Both wire loads gave equal linear outputs.

## Cause

Each PMOS push sits between VDD and an output that lies 150 mV below VDD at ss_0p665v_125c without the trim, so the push runs near the edge of saturation at rest and enters triode as its output rises with the signal. Its output conductance loads the stage's 300 ohm, which accounts for the lost gain, and as the signal raises one output that side's push loses the rest of its headroom, so the stage compresses earlier. The load grows with the push current. The binary-weighted trim pushed about 0.19 mA into each output at that corner, and the steering pair, which needs one tail current of about 0.9 mA for the range, pushes about 0.45 mA (failure note "Common offset trim: supply current above 0.3 mA").

The steering pair adds less capacitance to the outputs than the binary-weighted trim's switches, so the boost at 8 GHz rose by 0.2 dB, while the DC gain fell further.

## Attempts

Wider push units (two fins a unit) and wider push switches were adopted in the binary-weighted trim to keep the common mode within 20 mV over the codes. A push a third weaker than the sink (a 9-fin push diode) with the reference at 22.5 kohm gave 325.9 to 260.6 mVppd over codes 0 to 7 there, 10 mVppd more at code 7, and it was not kept.

On the steering pair a weaker push also helps a little, because it lowers the output common mode and leaves the push more headroom. Each row is one `frontend_linearity` run at ss_0p665v_125c with single wires.

| Pushes against half the tail | Tail, reference | Code 7 (mVppd) | Common mode against no trim, code 64 |
|---|---|---|---|
| 106 % (68 fins on a 128-fin tail) | 6.9 kohm | 213.7 | -6.4 mV |
| 94 % (68 fins on a 144-fin tail) | 7.5 kohm | 217.7 | -16.2 mV |
| 83 % (60 fins on a 144-fin tail) | 7.5 kohm | 224.5 | -25.9 mV |
| 94 %, gate swing 0.44 (the design) | 7.2 kohm | 216.2 | -18.9 mV |
| 94 %, gate swing 0.44, pushes of 136 fins on an 8-fin diode | 7.2 kohm | 215.9 | not run |

The weakest push bent the common mode down by 37.4 mV at the ends of the range, which takes the second pair's drain headroom instead, and it does not come near 300 mVppd, so the design keeps the pushes near half the tail. Pushes of twice the fins, at half the density and a lower saturation voltage, changed the linear output by less than 1 mVppd, so the loss does not come from the pushes' saturation alone.

## Proposed fix, not tried

- A sink-only trim does not load the outputs, but it lowers the output common mode by R I / 2 (about 140 mV at the slow corners for the range), which takes the second pair's drain headroom, so it must come with a lower second-stage tail (its rbias) and a check of the slicer's input range.
- A trim on the second stage's source nodes (a steered current between its two tails) works at the pair's gain and away from the outputs' headroom. It changes the cell's pins, which the shared interfaces fix at outp and outn.
- A smaller range, sized from the CTLE's own offset at its output at each corner, lowers the push current in proportion.
