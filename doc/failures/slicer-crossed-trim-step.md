# Slicer: trim step over 4 mV at the crossed corners

The slicer trim misses its 4 mV step at every crossed corner, as it does at every locked corner
(failure note "Slicer trim step and range over corners"). The range and monotonicity are met.
Each figure is one `slicer_trim` run with 22 codes on the schematic, single wires, with the line
at the CTLE output common mode of the crossing.

| Crossing | Range | Largest step | Monotonic | CPU |
|---|---|---|---|---|
| ff_0p735v_m40c at 0.665 V and 125 °C, 0.8 passives | ±161.4 mV | 5.74 mV | yes | 470 s |
| ss_0p665v_125c, 0.8 passives | ±146.2 mV | 5.05 mV | yes | 447 s |
| ss_0p665v_m40c, 0.8 passives | ±132.6 mV | 4.56 mV | yes | 455 s |
| ff_0p735v_m40c, 1.2 passives | ±169.2 mV | 5.86 mV | yes | 391 s |

Reproduce with

    signoff sim benches/slicer/benches.toml slicer_trim -j 1 --corner ff_0p735v_m40c --at vdd=0.665 --at temp=125 --out build/sim/crossed-slicer_trim-ff_0p665v_125c

## Cause

The step is the ladder step, a fraction of VDD, times the transconductance ratio of the trim pair
to the input pair. The passives enter only through the R-2R ladders and the 80 kohm lift, which
are ratios and do not move with `rscale`, so the crossed figures stay within 1 mV of the locked
corners' spread (range ±133.5 to ±171.1 mV, largest step 4.56 to 5.86 mV). The largest step is an
average over codes that the bench skips (-8 to -4 at the fast and hot crossing, -4 to -1 at
ss_0p665v_125c with 0.8 passives), so a single step between adjacent codes there may be larger
still. With fast devices and 1.2 passives it is the step from -1 to -0 at the ladders' major
carry, as at ff_0p735v_m40c.

## Proposed fix, not tried

The fix is the one already open for the locked corners: a trim gain that tracks the input pair
over corners, for example a ladder referred to a replica of the CTLE bias, or a range bit set
from a corner detector. The crossings add nothing that fix must cover beyond the locked corners.

## Since

These figures belong to the 6-bit trim. The 7-bit trim has a budget of at most 2.5 mV a step with
a gain spread of nearly two to one allowed, and it was not run at the crossed corners.
