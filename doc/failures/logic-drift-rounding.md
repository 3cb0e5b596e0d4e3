# logic: frequency drift floored

The word-rate drift that carries the frequency word into the c2 phase was the floor of the word's
sum, with the remainder starting at zero. The first negative frequency word therefore moved the
phase a whole 1/64 code down at once, so the phase lagged by up to one unit. The dead-band unit
bench, which counts the groups it takes to move the code, showed it as a missing move.

The remainder now rests at half a unit, so the drift is rounded.
