# Plot generator inputs

`tests/test_plots.sh` runs each generator of a plot under `doc/plots` on these files and writes
into `build/plots`. `make.py` writes `lane_ctle.txt` and `channel_loss.txt`, which are synthetic
and come from no simulation. The other files are written by hand and must make their generator
fail.

| File | Generator | Contents |
|---|---|---|
| `lane_ctle.txt` | `benches/lane/plot_eye.py` | 80 bits of PRBS-7 at 62.5 ps, +-100 mV differential with 20 ps edges, in the layout of the lane deck's `wrdata` |
| `lane_ctle_unnamed.txt` | `benches/lane/plot_eye.py` | CTLE columns under names of another deck |
| `lane_ctle_short.txt` | `benches/lane/plot_eye.py` | a record that ends before two UI after the settling time |
| `channel_loss.txt` | `benches/channel/plot_loss.py` | 121 points of loss from 10 MHz to 40 GHz |
| `channel_loss_garbled.txt` | `benches/channel/plot_loss.py` | a loss table with a field that is not a number |
