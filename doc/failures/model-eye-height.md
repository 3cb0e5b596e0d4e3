# Model eye height against the lane

At ss_0p665v_125c with doubled wires the lane bench (`lane`, seed 1, PRBS-7 over 128 compared
bits) gave a CTLE eye of 285.6 mV and 0.839 UI on the transistor lane and 210.8 mV and 0.737 UI
from the link model, an `eye_height_error_pct` of 26.2 against the limit of 20. The sampling
margins were 22.16 ps and 20.42 ps (7.85 %). At typical it was about 10 % low.

## Cause

The model summed one pulse response taken from an isolated 0.4 V pulse, so it was linear, while
the front end compresses at the slow corner (1 dB at 260 to 278 mVppd for codes 6 and 7, failure
note "More tail current reduced the linear output at high boost"). The lane's CTLE waveform was
compared offline with the linear sum at the main cursor of every bit in the window (265 ps after
the bit starts), both taken from the idle level:

| Bits at the cursor | Count | Linear sum, mean (mV) | Lane, mean (mV) | Linear sum, least (mV) | Lane, least (mV) |
|---|---|---|---|---|---|
| first bit after a change | 64 | 165.1 | 178.5 | 97.1 | 132.7 |
| second bit of a run | 32 | 278.4 | 235.9 | 228.9 | 207.4 |
| third bit of a run | 16 | 248.7 | 216.5 | 212.5 | 196.7 |
| fourth bit or later | 17 | 217.7 | 195.1 | 173.6 | 179.2 |

Runs settle lower than the linear sum, and the first bit after a change lands further from the
threshold than the linear sum says. The eye is set by the smallest first bits, 97 mV in the model
against 133 mV in the lane.

## What was tried

1. Long runs in the pulse deck. The far end sent 24 bits of +1 and 24 of -1 after the two pulses
   (run to 9.125 ns). At ss_0p665v_125c with doubled wires the last 8 bits of each run settled
   194.8 mV from the idle level at the main cursor, against 236.2 mV for the linear sum and 210.5
   mV for the isolated pulse's peak. A static function after a linear sum cannot put a long run
   below the peak of one bit, because the run's linear sum exceeds the bit's, so the fit failed at
   ss_0p665v_125c and at tt_0p70v_25c. The pulse part took 48.0 s of CPU against 17.3 s before,
   and 65.0 s against 32.9 s at typical.
2. A compression at the pad instead, each symbol scaled by S tanh(y / S) / y of the pad level y at
   its bit (a Hammerstein form, pad pulse from the same run), was checked offline on the lane's
   waveform. It met the runs at S = 401 mV but gave a 216 mV eye against the lane's 285.6 mV, and
   was dropped.
3. A Wiener model identified from two amplitudes, which the model now uses. The deck adds the +1,
   -1 pair at 0.1 V (bits 90 and 106, run to 7.625 ns). The small response scaled by 4 is taken as
   linear, and S of S tanh(x / S) is fitted to the full response. At ss_0p665v_125c with doubled
   wires the scaled small peak was 248.3 mV against 210.5 mV for the full pulse (ratio 0.848), S =
   336.9 mV with an rms fit error of 2.4 mV. The pulse part took 43.8 s of CPU, on a loaded
   machine where the threshold deck also took 151.2 s against 82.8 s before.

## Figures

All figures are from the schematic with seed 1. `link agree` on the lane run at ss_0p665v_125c
with doubled wires (data code 14, trims 33, 37, 6, 32, window 2000 to 10050 ps), with the
characterisation remade by the characterise bench at the same corner and wire load:

| Model | Eye height (mV) | Eye width (UI) | Sampling margin (ps) | `eye_height_error_pct` | `sampling_margin_error_pct` |
|---|---|---|---|---|---|
| linear (`saturation_mv none`) | 210.8 | 0.737 | 20.42 | 26.21 | 7.85 |
| Wiener, S = 336.9 mV | 267.2 | 0.786 | 22.06 | 6.45 | 0.45 |
| lane (transistors) | 285.6 | 0.839 | 22.16 | | |

The linear row repeats the lane bench's figures exactly from the new pulse file with the
compression turned off. The lane bench was then rerun whole at the same corner and wire load with
the new deck and model. It gave the same codes, the same lane eye and the Wiener row's figures, so
`model_eye_height` is met at 6.45 % and `model_sampling_margin` at 0.45 %. Its pulse part took
39.8 s of CPU. The run also missed `lane_edge_errors` with 4 edge errors in 64, as the run before
did.

At tt_0p70v_25c with wires x1 the lane bench was run whole with the new deck (data code 3, trims
33, 38, 5, 33, S = 393.6 mV), and `link agree` was repeated on its characterisation with the
compression turned off:

| Model | Eye height (mV) | Eye width (UI) | Sampling margin (ps) | `eye_height_error_pct` | `sampling_margin_error_pct` |
|---|---|---|---|---|---|
| linear (`saturation_mv none`) | 349.7 | 0.841 | 24.67 | 10.30 | 7.35 |
| Wiener, S = 393.6 mV | 384.7 | 0.863 | 25.39 | 1.32 | 4.63 |
| lane (transistors) | 389.8 | 0.884 | 26.62 | | |

The model bench at tt_0p70v_25c with the compression gave no lock failure, a slowest lock of 2592
UI and 0.67 UIpp of jitter tolerance at 20 MHz, against 2976 UI and 0.65 UIpp from the linear
model in the run that made the previous typical characterisation. The tanh costs about a tenth of
the model's speed (`link speed` on the typical characterisation, 0.97 to 1.03 against 1.07 to 1.15
million bits a second, two runs each).

The Wiener model still places the settled level of a long run too high, because the front end's
low-frequency gain compresses more than its peak response does. PRBS-7 runs are at most 7 bits, so
the eye is set by the transitions, which the tanh follows. Nothing was run at ff_0p735v_m40c.
