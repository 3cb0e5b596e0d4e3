# flow: over its CPU budget

The flow bench is allowed 12 CPU minutes (edesel receiver architecture, section Benches and rows,
CI cost table), counted as `flow_cpu_s`, the user and system time of the whole bench. In the
sign-off run at 505cbbb it took 4614 s with eight threads and the stock settings, and detailed
routing alone took 3177 s. The present settings bring the flow to FINAL_CPU s, so the budget is
still missed by a factor of FINAL_FACTOR.

## Cause

Detailed routing on ASAP7 costs about 18 CPU minutes a full pass over the 9,100 nets of rx_core,
whatever the thread count. The router's first two iterations both rip up and reroute every net,
and the third and fourth repair what is left, so a flow that ends with no violation needs at least
two full passes. Iteration 0 left 1533 violations with the stock settings and 1483 with a free
site beside every cell, most of them end-of-line keep-outs and rechecks on M2. A profile of
iteration 0 spent most of its samples in the maze search and in the set-up of each clip's grid
graph and DRC engine, not in waiting on threads.

Pin access was the second cost. It ran twice, once before global routing and again in the
detailed router, at about 340 CPU seconds each. Most of that went to the access patterns of
abutting cells, because each pair of neighbours is checked for every pair of their patterns with a
DRC engine of its own.

The other stages were slowed by their threads. Global placement took 260 s with eight threads and
53 s with one, the tree and its timing repair 185 s and 115 s.

## Attempts

The CPU figures are from the stage logs of each run, in seconds, on the shared machine with 5 to 7
other processes running. Every run is the `flow` bench on the RTL of 505cbbb or later (the logic
was not changed between them). The runs marked stopped were ended once the figure they were meant
to give was known, to free their slot.

| Run | Settings | Placement | Tree | Global routing | Detailed routing | Result |
|---|---|---|---|---|---|---|
| sign-off run, 505cbbb | stock, 8 threads, 40 % and 0.60, M2 to M7 | 423 | 185 | 554 (pin access 339) | 3177 (pin access 366, iterations 1079, 1130, 443, 100 with 1533, 144, 70, 0 violations) | 4614 in all, slacks 18.80 and 26.71 ps slow, 67.70 and 11.37 ps fast |
| A | 1 thread, no repair after global routing, no stage metrics or IR drop, plain global placement | 68 | 90 | pin access 337 | | stopped in global routing |
| B | A with timing- and routability-driven placement, signals to M5, pin access reused | 118 | 102 | | | stopped in pin access |
| C | B with one free site beside every cell | 108 | 117 | 85 (pin access 50) | iteration 0: 1120 s, 1483 violations | stopped after iteration 0 |
| D | C at 55 % and 0.70, plain global placement | 80 | 89 | 78 (pin access 49) | | stopped in iteration 0, no faster by clip |
| FINAL_RUN | C with 4 threads in pin access and detailed routing | FINAL_PLACE | FINAL_CTS | FINAL_GRT | FINAL_DRT | FINAL_RESULT |

The detailed router was also run alone on the global routing of the sign-off run with one thread.
Its pin access took 337 s against 366 s with eight threads, and its first iteration went no faster
than with eight, so the router's threads cost almost no processor time and the flow keeps four of
them there for its wall time.

## Not tried

- Fewer nets. 1193 of the cells are TIEHI cells, one for the SETN pin of every flip-flop with
  asynchronous reset (the kit's only such flip-flop has both set and clear). `repair_tie_fanout
  -max_fanout` in the floorplan hook could share them.
- A schedule of detailed routing without the second full pass, through the router's single-step
  commands, which ORFS does not offer as a setting.
- Larger routing clips. The global router's cells are 0.57 µm, so a clip of seven is about 4 µm
  and most nets cross several clips.
