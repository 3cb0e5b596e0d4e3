# Logic bench

`run.sh` is the command bench `logic` of the sign-off configuration. It runs
`build/bin/logic_bench` on the committed characterisation in `tests/cases/logic_char`, so the
logic's loops close around the link model (`model/`) as in the `model` bench, with the
Verilated `rx_core` between the slicers and the phase muxes. Each case starts a link of its own
from reset. The bench takes no SPICE corner.

The characterisation is made by the `model` bench at tt_0p70v_25c and copied by
`tb/logic/copy_char.sh` (`pulse.txt`, `slicer_offset.txt`, `clock_edges.txt` and `ctle_offset.txt`).
`make logic-char` reruns that bench through `signoff sim` and copies its `char/` folder again.
`LOGIC_CHAR=FOLDER` runs the bench on another characterisation.

The committed copy is not yet such a run. Its `slicer_offset.txt` was converted from the last
6-bit characterisation (level 2u + 1 for each 6-bit level u, thresholds unchanged) and its
`ctle_offset.txt` was written without a circuit run (the pulse's idle level plus 2.5 mV a code
from code 64). The first line of each of the two files says so, and `make logic-char` replaces
them.

## Cases

| Case | Sequence | Pass when |
|---|---|---|
| 1 | at each start code 0, 4, 8 and 12: PHASE_MANUAL and `manual_phase` to reach it, then CTRL.train with `manual_phase` cleared | `rx_valid` within 200000 words, and 256 words after it free of errors and slips |
| 2 | the d1 slicer's thresholds raised by 50 mV more than the span of its trim and the span of the common code together (673 mV on the committed characterisation), then reset with `auto_train` | STATUS names error, offset calibration as the stage that timed out, and `rx_valid` is low |
| 3 | the far end sends PRBS-7 from reset, through calibration | as case 2, with the line-not-idle bit set |
| 4 | after ready, random payload for 10000 words; then the line idle (dead) for 2000 words; then PRBS-7 again | `rx_valid` never drops and no error during the payload; it drops on the dead line; STATUS passes through acquisition and never offset calibration; ready again with TRIMS and COS unchanged |
| 5 | after ready, manual code 0, then a write of PHASE_MANUAL = 8 | `sel_data` reaches 8 in eight changes, each one Gray bit and one step the same way, no more than one a c2 cycle, with `sel_edge` at `sel_data` + 4 in every cycle |
| 6 | after ready, a BOOST write, 1000 words, CTRL.retrain to ready, then CTRL.train | the `boost` output keeps the trained code through the words and the retraining, and takes the new one at the training from reset, which reaches ready |
| 7 | after ready, 32 or more c2 cycles of `din` groups without a transition, then groups of alternating data whose edge bits equal the earlier bit (eight early votes a group) until `sel_data` moves; the run is repeated with the early groups cut short to find the group that completes the step; four runs, one from each c2 cycle of the word | `sel_data` moves one step up, at most 4 ns after the c2 edge that takes the completing group, in every run |
| 8 | for PRBS-7 and PRBS-15: ready, PRBS_ERRORS cleared, one far-end bit inverted | PRBS_ERRORS reads 0 before and 1 after, and the model counts no decision error |

The bench prints one line a case with `pass` or `FAIL` and its figures, then `latency_ns` (case
7), `failures` and `cases`. A case that cannot finish (a register transfer that does not
complete, a code that is never reached) is printed as a failure with its reason. The bench exits
non-zero only when it cannot run: the executable or a characterisation file is missing or
garbled.

The phase accumulator of the loop moves the code only when it crosses a step, which takes several
groups from a fraction the bench cannot see, so case 7 counts from the group that completes the
crossing. That group is the last one whose removal changes the run, which is deterministic for a
fixed seed.

Cases 2 and 3 run into the calibration time-out of TIMEOUT_CAL as the logic resets it. In case 2
the slicer's offset is moved in the bench, not in the design.

On the committed characterisation described above, `signoff sim signoff/edesel.toml logic` at
commit c9fab57 passed every case (`failures = 0` of 8, `latency_ns = 2.5`), and `link train` on
it ended at common code 60 and levels 65, 56, 78 and 66 (d0, d1, e0, e1). These are model figures
on a converted characterisation, not on the circuits with the common code.
