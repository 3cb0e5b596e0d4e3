# Clocking: launch bisection that followed the moved data

The first demux testbench found its setup and hold margins by moving the launch time of the data stream and bisecting between a passing and a failing launch. It computed the expected bits from the moved launch, so a stream moved by a whole period was still read as correct. Errors then appeared only in the few picoseconds between the clock crossing and the flip-flop's own sampling instant. The pass and fail pattern was periodic with narrow failing gaps, which bisection can step over, and at ff_0p735v_m40c it reported a passing window of 187 ps in a 125 ps period.

The expected bits are now those of the nominal launch, so any launch that moves a transition across the sampling instant gives errors and the passing window is one interval. The launch windows of the first runs were discarded and the bisection was run again.
