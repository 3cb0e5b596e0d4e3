# Slicer precharge too weak at the hot slow corner

At ss_0p665v_125c the slicer gave the same decision for every input of plus and minus 5 mV. The winning latch node was still at 0.5 V when the next clock edge arrived, so it started the next evaluation lower than the other node and won again.

Two things slowed the precharge. The latch precharge devices had 2 fins, and the tail node carried the 62 fins of the first trim branches, which had to be recharged through the input pair and the latch every cycle. The precharge devices were raised to 4 fins on the latch nodes and 3 on the integration nodes, and the trim branches were taken off the tail. The resolution bench now alternates the input sign every cycle at each corner, which shows this failure as a missing decision.
