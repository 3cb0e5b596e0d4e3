# flow: over its CPU budget

The flow bench is allowed 12 CPU minutes (edesel receiver architecture, section Benches and rows,
CI cost table), counted as `flow_cpu_s`, the user and system time of the whole bench. In the
sign-off run at 505cbbb it took 4614 s with eight threads and the stock settings, and 2904 s in the
sign-off run at 44d656e with the settings of runs flow-2 and flow-4 below. The router's own
schedule, run in single steps with larger clips and under jemalloc, brings it to 1099 s (run
flow-steps21 below), still about one and a half times the budget. Detailed routing takes 754 s of
that and the other steps 345 s, which alone is half the budget.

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

The cost of a pass follows the number of clips it opens more than the nets it reroutes in them,
and the stock clip of 7 global routing cells (0.57 µm each) gives 169 clips over the die. After a
first pass that left 1483 violations, a pass that rerouted only the nets of violations cost 940 s
under glibc in those clips, about as much as a pass over every net, and left 239. The same pass in
the 49 clips of 14 cells cost 326 s under jemalloc, which alone saves about a fifth, and left 13. The first pass costs the same in clips of 7 and of 14 cells but leaves 908 violations
in place of 1483, so many of them come from clip borders. Without maze retries in its clips the
first pass costs about 400 s in place of 600 s and leaves 1795 violations, which the pass after
it in clips of 14 cells brought to 7 in 326 s (run X4 below).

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

### Detailed routing alone

The runs below are the detailed router alone, with two threads, in single steps (`-single_step_dr`
and `drt::step_dr`) on one stored global routing. That database was written outside the bench by
the ORFS steps up to global routing with the flow-2 settings and two router threads at 5b665b8. A
pass is written as clip size/offset/maze iterations, over all nets or over the nets of the clips
with violations. The machine ran four to ten other processes, so figures within about 10 % of each
other are alike. Runs marked stopped were ended once they had shown what they were run for.

| Run | Allocator | Passes | Processor time by pass | Violations after each pass | Total |
|---|---|---|---|---|---|
| E1 | glibc | 7/0/3 all, then 7/0, 7/-1, 7/-2 with 8 maze iterations on violations | 802, 940, 296, 7 | 1483, 239, 2, 0 | 2052 s |
| tie | glibc | E1 on a global routing with one tie cell for all 1247 SETN pins (`SKIP_REPAIR_TIE_FANOUT`), 7807 nets in place of 9055 | 991 | 1706 | stopped |
| V1 | glibc | 7/0/1 all | | 1722 at 60 % of the pass against 575 for E1 | stopped |
| J | jemalloc | 7/0/3 all | 624 | 1483 | stopped |
| X1 | jemalloc | 14/0/3 all | 641 | 908 | stopped |
| X2 | jemalloc | 7/0/3 all, 14/-3 and 7/-1 on violations | 682, 326, 12 | 1483, 13, 0 | 1028 s |
| X3 | jemalloc | 14/0/3 all | 588 | 908 | stopped |
| X4 | jemalloc | 14/0/1 all, 14/-7 and 14/-3 on violations | 400, 326, 10 | 1795, 7, 0 | 742 s |
| X5 | jemalloc | 21/0/1 all, 21/-10 and 14/-7 on violations | 499, 277, 9 | 1683, 12, 0 | 792 s |
| X6 | jemalloc | X4 with 4 maze iterations in its first pass on violations | 429, 295, 22 | 1795, 18, 0 | 754 s |
| X7 | jemalloc | 14/0/1 all, 21/-10 and 14/-7 on violations | 401, 270, 12 | 1795, 11, 0 | 689 s |

The shared tie net was dropped, since its first pass cost more and left more violations than one
tie cell a flip-flop. The first pass over the violations cost 270 and 277 s in clips of 21 cells
and 295 to 326 s in clips of 14. X4 became the flow's schedule, then X7 (`route_passes.tcl`).

### Whole runs of the present settings

| Run | Settings | Result |
|---|---|---|
| flow-steps14, 61de2b4 | X4's schedule, 2 router threads, jemalloc preloaded for the whole ORFS run | stopped by signal 11 in timing repair after the tree (failure note "flow: timing repair crashed under jemalloc") |
| flow-steps14b, 1662c4f | flow-steps14 with jemalloc in detailed routing alone | 1120 s: synthesis 31, floorplan 40, placement 67, trees 76, global routing 57, detailed routing 764 (passes of 427, 306 and 9 s leaving 1795, 7 and 0 violations), fill, GDS and final report 42, timing and reader 44; setup and hold slack 4.05 and 14.99 ps slow, 66.76 and 7.55 ps fast, 0 violations |
| fault, copy of 1662c4f | flow-steps14b with the planted late derate of 1.5 | 1145 s, setup slack -212.05 ps slow, so flow_setup_slow fails |
| flow-steps21, 4f195b4 | flow-steps14b with X7's schedule | 1099 s: synthesis 26, floorplan 30, placement 73, trees 73, global routing 49, detailed routing 754 (passes of 421, 298 and 13 s leaving 1795, 11 and 0 violations), fill, GDS and final report 43, timing and reader 50; setup and hold slack 3.73 and 14.68 ps slow, 66.63 and 6.34 ps fast, 0 violations |
| fault, copy of 4f195b4 | flow-steps21 with the planted late derate of 1.5 | 1250 s, detailed routing passes leaving 1896, 15 and 0 violations, setup slack -209.01 ps slow, so flow_setup_slow fails |

Each is `signoff sim signoff/edesel.toml flow -j 1 --out build/sim/<run>` at tt_0p70v_25c, the
fault in a copy of the tree under /tmp. The router's passes gave exactly the violation counts of X4 in
flow-steps14b and of X7 in flow-steps21, while their processor times differ by up to 10 % with the
machine's load.

## Not tried

- Clips larger than 21 cells for the passes over the violations, and other clip sizes for the
  first pass.
- Placement neither timing- nor routability-driven with the present router schedule. It saved
  about 40 s in run A, against 3.73 ps of setup slack at the slow corner.
- The steps other than detailed routing, 345 s together, half of the budget. Each ORFS step reads
  both Liberty corners again in its own openroad session, about 5 s a step over 14 steps.
- A synchronous reset in the RTL, which would drop the 1247 tie cells but add a gate in front of
  most flip-flops.
