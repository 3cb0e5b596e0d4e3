# Slicer offset run at typical: no operating point for seed 3 with the steering-pair trim

A `slicer_offset` run at tt_0p70v_25c with single wires on the steering-pair trim (`build/sim/offset-tt/`) stopped at seed 3. The transient's operating point failed at every step limit (gmin stepping, source stepping and the transient operating point all failed, with trouble at node `clk_dp`), so the run gave no figure. The runs of all 20 seeds at ss_0p665v_125c and ss_0p665v_m40c with both wire loads found every operating point, and a run of the other 19 seeds at tt_0p70v_25c with single wires (`SLICER_OFFSET_SEEDS`, `build/sim/offset-tt-no3/`) gave a worst residual of 3.45 mV (seed 17, e1) with no trim pinned.

## Cause

The bench's decks select the KLU solver. An `op` alone of seed 3's deck, with the same options and mismatch, was run four ways:

| Deck | Operating point |
|---|---|
| as the bench writes it (KLU) | failed |
| ngspice's default solver in place of KLU | found |
| KLU, the trim's devices without mismatch | found |
| KLU, the binary-weighted trim without mismatch | found |

The circuit has an operating point with seed 3, and KLU fails to find it only with that seed's draw on the trim's devices. The same solver failed on one code of the return loss bench (benches/return_loss/README.md, section CPU time), which dropped it.

## Fix

Every deck of the characterisation helpers (`run_deck` in `benches/characterise/lib.sh`), which the
slicer offset bench also uses, is run once more without KLU when its operating point fails, at the
same step limit, and the deck and limit are written to `solver_fallbacks.txt` in its folder. The
cell was not changed for it, because the failure is the solver's and the operating point exists.
A run of seed 3 alone at tt_0p70v_25c (`SLICER_OFFSET_SEEDS=3`) then found the operating point
without KLU at both wire loads and left 1.36 mV with single wires and 1.92 mV with doubled wires.

The lane's characterisation on seed 2 at ss_0p665v_m40c with doubled wires then lost the operating
point of its threshold deck at level 80 with KLU. That deck runs one transient a level in one
process and went on to its end, so it had counted as passed and only the missing search file
stopped the bench. A deck in which any transient loses its operating point now counts as failed,
so the fallback takes it, and the lane on that seed ran to its end without KLU for that deck.
