# Slicer threshold that follows its recent inputs

The first trim search was a bisection of each slicer's input, one test a clock period. Repeated at
the same codes it gave flips 1 to 5 mV apart (e0 at code 0: 42.6, 41.4 and 44.0 mV), while a slow
ramp through the same code gave 39.5 mV. A ramp of 1 mV a period up and down through levels 0 and
63 gave decisions that alternated over bands of 5 to 15 mV, and over 2 to 4 mV near the middle of
the trim. The decision leans on the inputs and decisions of the last periods. The trim gates sit
on the R-2R ladders, about 50 kohm with a 5 fF hold capacitor (near 0.4 ns), and the ladder
differential of d1 at level 0 moved by 16 mV within each clock period.

A bisection ends on tests whose history depends on its path, so the search now takes each flip on
a slow rising ramp, as the residual check does, after five periods a few mV below it, and takes
the middle of a band of mixed decisions. The effect belongs to the slicer and is not modelled: the
link model uses one threshold a code, while the lane's slicers see data of 100 mV and more.

The 7-bit trim removes the ladder's part of this cause: its gates hang on about 12.5 kohm with no
hold capacitor and forget a kick within a period. The flip still moves with the sign of the recent
inputs by more than the 1 mV that the specification allows, and the `slicer_history` bench
measures it (failure note "Slicer flip that follows its recent inputs").
