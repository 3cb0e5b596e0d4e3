# Plot generator inputs

`tests/test_plots.sh` runs each generator of a plot under `doc/plots` on these files and writes
into `build/plots`. `make.py` writes `lane_ctle.txt` and `channel_loss.txt`, which are synthetic
and come from no simulation. `make model-plots` writes `model_margin.txt` and `training_trace.txt`
with the link model at typical, and the committed plots are drawn from them. `ctle_eye_vs_code.txt`
is a copy of `benches/ctle/eye_vs_code.txt`, the table that `benches/ctle/eye_code_table.py` wrote
from the datasheet and the eye bench's run folders, which are not committed. The other files are
written by hand, or cut from those files, and must make their generator fail.

`eye_code_table/` holds the cases of `eye_code_table.py`: a short datasheet with its eye table, and
run folders that carry only the `command.log` of a `frontend_eye` run. Their figures are made up.
`expected.txt` and `expected_changed.txt` were written by the generator and checked by hand
against the cases.

| File | Generator | Contents |
|---|---|---|
| `lane_ctle.txt` | `benches/lane/plot_eye.py` | 80 bits of PRBS-7 at 62.5 ps, +-100 mV differential with 20 ps edges, in the layout of the lane deck's `wrdata` |
| `lane_ctle_unnamed.txt` | `benches/lane/plot_eye.py` | CTLE columns under names of another deck |
| `lane_ctle_short.txt` | `benches/lane/plot_eye.py` | a record that ends before two UI after the settling time |
| `channel_loss.txt` | `benches/channel/plot_loss.py` | 121 points of loss from 10 MHz to 40 GHz |
| `channel_loss_garbled.txt` | `benches/channel/plot_loss.py` | a loss table with a field that is not a number |
| `model_margin.txt` | `model/plot_margin.py` | `link margin --data` at typical, 17 codes around the trained code, 10^6 data bits each |
| `model_margin_garbled.txt` | `model/plot_margin.py` | a point with more errors than bits |
| `model_margin_gap.txt` | `model/plot_margin.py` | a point left out, so the code steps do not run through |
| `training_trace.txt` | `model/plot_training.py` | `link train --trace` at typical, one line a word from reset to the end of the settling words |
| `training_trace_garbled.txt` | `model/plot_training.py` | a trim level of 128 |
| `training_trace_unready.txt` | `model/plot_training.py` | a trace cut before STATUS names ready |
| `ctle_eye_vs_code.txt` | `benches/ctle/plot_eye_vs_code.py` | the eye against boost code of every corner and wire load |
| `ctle_eye_vs_code_garbled.txt` | `benches/ctle/plot_eye_vs_code.py` | an eye width that is not a number |
| `ctle_eye_vs_code_gap.txt` | `benches/ctle/plot_eye_vs_code.py` | a corner without code 4 |
| `eye_code_table/datasheet.rst` | `benches/ctle/eye_code_table.py` | two rows, one with codes 0 to 3 not run, and a later table that must not be read |
| `eye_code_table/datasheet_garbled.rst` | `benches/ctle/eye_code_table.py` | a cell with a decimal comma |
| `eye_code_table/low`, `doubled` | `benches/ctle/eye_code_table.py` | the missing codes of the slow row, a closed eye at code 0, and a new doubled-wire row |
| `eye_code_table/changed` | `benches/ctle/eye_code_table.py` | codes 4 and 5 of the slow row again, code 4 far from the datasheet's figure |
| `eye_code_table/unfinished`, `garbled`, `empty` | `benches/ctle/eye_code_table.py` | a run without `best_code`, a table line that is not three numbers, a folder without a run |
