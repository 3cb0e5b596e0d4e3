# flow: over its CPU budget

The flow bench is allowed 12 CPU minutes (edesel receiver architecture, section Benches and rows,
CI cost table), counted as `flow_cpu_s`, the user and system time of the whole bench. In the
sign-off run at 505cbbb it took 4614 s with eight threads and the stock settings. The present
settings bring it to 2915 to 3005 s (runs flow-2 and flow-4 below), about four times the budget,
and detailed routing alone takes 2429 to 2541 s of that.

## Cause

Detailed routing on ASAP7 costs 15 to 19 CPU minutes a full pass over the 9,100 nets of rx_core.
Its first two iterations both rip up and reroute every net, and the third and fourth repair what is
left, so a layout with no violation takes at least two full passes. Iteration 0 left 1533
violations with the stock settings and 1483 with a free site beside every cell, most of them
end-of-line keep-outs, rechecks and shorts on M2. A profile of iteration 0 put about a quarter of
its samples in the maze search, and much of the rest in memory allocation, spacing-cost lookups
and the set-up of each clip's grid graph and DRC engine. The router's threads are not the cause,
since iteration 0 took 1079 s of processor time with eight threads, 1120 s with one and 930 and
1080 s with four.

Pin access was the second cost. It ran twice, once before global routing and again in the detailed
router, at about 340 CPU seconds each. Most of it went to the access patterns of abutting cells,
because each pair of neighbours is checked for every pair of their patterns with a DRC engine of
its own.

The placer and the tree builder were slowed by their threads. Global placement took 260 s with
eight threads and 53 s with one, the clock trees with their timing repair 185 s and 87 to 117 s.

## Attempts

The figures are processor seconds from the stage logs of each run, on the shared machine with five
to seven other processes running. Every run is the `flow` bench on the same RTL. Runs A to D were
stopped once they had given the figure they were run for, to free their slot for the next. flow-2,
flow-3 and flow-4 are whole runs through `signoff sim` (`build/sim/flow-N`). The same settings
took 2915 s and 3005 s in two runs, so differences of a few percent are load, not settings.

| Run | Settings | Placement | Trees | Global routing | Detailed routing | Result |
|---|---|---|---|---|---|---|
| sign-off run, 505cbbb | stock, 8 threads, 40 % and 0.60, signals to M7 | 423 | 185 | 554, pin access 339 | 3177: pin access 366, iterations 1079, 1130, 443, 100 leaving 1533, 144, 70, 0 violations | 4614 s, setup and hold slack 18.80 and 26.71 ps slow, 67.70 and 11.37 ps fast |
| A | 1 thread, no repair after global routing, no stage metrics or IR drop, placement neither timing- nor routability-driven | 68 | 90 | | | stopped in pin access |
| B | A with the stock placement modes, signals to M5, pin access of global routing reused | 118 | 102 | | | stopped in pin access |
| C | B with one free site beside every cell | 108 | 117 | 85, pin access 50 | iteration 0: 1120, 1483 violations | stopped after iteration 0 |
| D | C at 55 % and 0.70 with A's placement modes | 80 | 89 | 78, pin access 49 | | stopped in iteration 0 |
| flow-2, 56c5c30 | C with 4 threads in pin access and detailed routing | 110 | 87 | 72, pin access 43 | 2429: iterations 930, 1128, 270, 47 leaving 1483, 60, 23, 0 violations | 2915 s, setup and hold slack 6.89 and 15.89 ps slow, 66.06 and 7.74 ps fast, 0 violations |
| flow-4, 7e5c553 | flow-2 again | 106 | 110 | 63 | 2541: iterations 1080, 1124, 253, 39 leaving 1483, 60, 23, 0 violations | 3005 s, the same slacks as flow-2 |
| flow-3, b294452 | flow-2 at 55 % and 0.70 | 112 | 100 | 65, pin access 40 | 2679: iterations 1040, 976, 323, 69, then two more in 224, leaving 1440, 99, 39, 2, 2, 0 violations | 3135 s, setup slack -22.58 ps slow (filter.run_2g), so not kept |

The detailed router was also run alone, with one thread, on the global routing of the sign-off
run. Its pin access took 337 s against 366 s with eight threads.

`repair_tie_fanout -max_fanout 16` in place of the stock one tie cell a load still inserted 1247
TIEHI cells, one for the SETN pin of every flip-flop with asynchronous reset (the kit's only such
flip-flop has both set and clear), so the nets could not be thinned that way.

## Not tried

- A schedule of detailed routing without the second full pass, through the router's single-step
  commands, which ORFS does not offer as a setting.
- Larger routing clips. The global router's cells are 0.57 µm, so a clip of seven is about 4 µm
  and most nets cross several clips.
- Tie cells shared by a script of the floorplan hook.
