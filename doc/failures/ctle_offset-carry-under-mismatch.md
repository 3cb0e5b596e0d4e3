# Common offset trim that jumps at a carry under mismatch

In the sign-off run of the two-step calibration, seed 7 at both slow corners with single wires
ended its common search at code 31, just below the carry of bit 5. The CTLE's idle output moved
from +24.6 mV at code 64 to -64.2 mV at code 31 at ss_0p665v_125c (+27.8 to -51.5 mV at
ss_0p665v_m40c), far below the median of the four slicers' flips, because code 32 lies more than
that above code 31 with the seed's mismatch. e0, whose own offset was farthest from the line, then
needed 121.4 mV of its trim at ss_0p665v_125c, beyond its reach of about 112 mV there, pinned at
level 127 and kept 16.17 mV, which misses the 10 mV of the specification's row. The same seed left
9.61 mV at ss_0p665v_m40c.

## Cause

The trim was binary weighted: each bit steered its own NMOS sink and PMOS push, and each leg was
one instance. The kit's mismatch gives every instance 10 mV of threshold offset whatever its size,
so the 32- and 64-unit legs erred by several units and the code jumped or fell back at the carries
of bits 4 to 6. The failure notes "Lane residual offsets of one sign from the common code's carry"
(seed 1 and seed 17) show the same legs in the lane. The successive approximation then cannot land
nearer the median than the gap, and the slicer trims, sized for the spread of the slicers about
their median, must absorb the rest.

The trim's block bench shows the jumps. On the binary-weighted cell with the mismatch of seed 7 at
ss_0p665v_125c with single wires, the DC sweep found no operating point at code 121, so the same
deck was swept over codes 0 to 120 only. The step into code 32 was +14.36 mV, into 64 +13.78 mV and
into 96 +14.18 mV, against a mean step of 2.27 mV, and the steps into codes 16, 48, 80 and 112 were
-3.43, -2.96, -3.07 and -3.60 mV, so the code was not monotonic. Code 31 gave -64.23 mV and code 32
-49.87 mV, as in the sign-off run.

## Fix

The trim is now an NMOS pair that steers one tail current between the outputs, with PMOS pushes
that return half of it to each, and the pair's gates hang on complementary R-2R ladders driven by
the code pins and by inverters of them (datasheet, section Common offset trim). The ladders'
resistors and the drivers of the code pins set the steps, so the mismatch of the pair, the tail and
the pushes shifts the trim's offset and its gain, and leaves every step positive with the pins
driven through 100 ohm, as in the bench. The inverters are scaled with their bit's weight, and
their on-resistance, which mismatch moves by a few percent, errs a carry by a fraction of a step.

Every row below is one `offset_trim` run (`make ctle-offset` with `CTLE_OFFSET_SEED`) at
ss_0p665v_125c with single wires, with 10 mV of threshold mismatch on every device of the front
end and its load, into `build/sim/ctle-mm-ss125-seed<seed>/`. The steps name the upper code.

| Cell | Seed | Code 64 | Range, code 0 and 127 | Smallest step | Largest step |
|---|---|---|---|---|---|
| binary weighted | 7 | +24.57 mV | -126.33 mV at code 0, sweep stopped at code 121 | -3.60 mV (112) | 14.36 mV (32) |
| steering pair on R-2R ladders | 7 | +15.69 mV | -145.70, +173.42 mV | 1.61 mV (127) | 3.08 mV (72) |
| steering pair on R-2R ladders | 1 | -6.83 mV | -158.83, +163.32 mV | 1.37 mV (1) | 3.16 mV (72) |
| steering pair on R-2R ladders | 4 | -26.04 mV | -196.76, +144.02 mV | 1.70 mV (127) | 3.36 mV (72) |
| steering pair on R-2R ladders | 11 | +9.96 mV | -162.41, +168.49 mV | 1.59 mV (127) | 3.19 mV (56) |
| steering pair on R-2R ladders | 17 | +23.91 mV | -157.00, +193.83 mV | 1.62 mV (127) | 3.46 mV (48) |

The binary-weighted row comes from the bench's deck with its sweep cut at code 120, run into
`build/explore/old-seed7/`, and the others from the bench as it stands. Every seed of the new cell
is monotonic, and its largest step lies within 0.2 mV of the largest step without mismatch
(3.28 mV).

In the slicer offset run at ss_0p665v_125c with single wires (20 seeds, `build/sim/offset-ss125/`),
seed 7 now ends its common search at code 52 with the four slicers at levels 45, 66, 101 and 64,
no trim is pinned, and its worst residual is 1.56 mV (d0). The worst residual of the run is
4.98 mV (seed 2, e1), against 16.17 mV in the sign-off run.
