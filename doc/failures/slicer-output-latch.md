# Slicer output latch too slow to set

The first slicer drove a NAND set-reset latch straight from the StrongARM latch nodes. With 2-fin gates and the 4.5 fF load on q, the latch node fell only about 20 ps before the clock returned low, and q rose to 0.3 V and fell back, so the decision was lost.

The NAND latch needs its set input held low until the cross-coupled feedback has taken over, and the StrongARM releases it at the end of the evaluation phase. The output stage was replaced by separate drivers. A 12-fin PMOS pulls q up directly from the falling latch node, and a 16-fin NMOS pulls it down through a high-threshold inverter on the other latch node. Two weak keepers, each released by the driver that opposes it, hold the value through precharge.
