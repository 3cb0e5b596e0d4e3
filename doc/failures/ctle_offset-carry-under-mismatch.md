# Common offset trim that jumps at a carry under mismatch

In the sign-off run of the two-step calibration, seed 7 at both slow corners with single wires
ended its common search at code 31, just below the carry of bit 5. The CTLE's idle output moved
from +24.6 mV at code 64 to -64.2 mV at code 31 at ss_0p665v_125c (+27.8 to -51.5 mV at
ss_0p665v_m40c), far below the median of the four slicers' flips, because code 32 lies more than
that above code 31 with the seed's mismatch. e0, whose own offset was farthest from the line, then
needed 121.4 mV of its trim at ss_0p665v_125c, beyond its reach of about 112 mV there, pinned at
level 127 and kept 16.17 mV, which misses the 10 mV of the specification's row. The same seed left
9.61 mV at ss_0p665v_m40c.

The cause is the trim's binary weighting. Each leg is one instance, and the kit's mismatch gives
every instance 10 mV of threshold offset whatever its size, so the 32- and 64-unit legs err by
several units and the code jumps or falls back at the carries of bits 4 to 6. The failure notes
"Lane residual offsets of one sign from the common code's carry" (seed 1 and seed 17) show the same
legs in the lane. The successive approximation then cannot land nearer the median than the gap,
and the slicer trims, sized for the spread of the slicers about their median, must absorb the
rest.

Not fixed. A common trim that stays monotonic under mismatch is needed: a differential pair whose
gates hang on complementary R-2R ladders, as in the slicer, where mismatch only shifts the offset
and the resistors set the steps, or thermometer-coded upper bits, where every added unit adds
current. The trim's block bench (`make ctle-offset`) can show its steps on a mismatch seed
(`CTLE_OFFSET_SEED`).
