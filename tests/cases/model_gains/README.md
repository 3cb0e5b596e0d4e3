# Tracking-gain table inputs

`tests/test_model_gains.sh` runs `model/gain_table.py` on these files, which are written by hand
in the layout of one setting's run of `make model-gains` and come from no simulation.

| File | Contents |
|---|---|
| `kp1ki1.txt`, `kp2ki3.txt` | two whole runs with unequal figures, one with an offset search that found no slip |
| `garbled.txt` | a figure that is not a number |
| `no_jtol.txt` | a run without its jitter tolerance |
| `other_setting.txt` | a run whose logic read back another kp than its provenance line names |
| `other_seed.txt` | a run of another jitter seed |
