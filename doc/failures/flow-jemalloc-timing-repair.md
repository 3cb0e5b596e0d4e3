# flow: timing repair crashed under jemalloc

With jemalloc preloaded for the whole ORFS run (`LD_PRELOAD`), the flow bench stopped in step
4_1_cts with signal 11 (run `build/sim/flow-steps14`, commit 61de2b4). The crash came in the first
buffer move of `repair_timing` in `post_cts.tcl`, where the timer deletes the edges of a pin that
is being moved behind a new buffer (`sta::Sta::disconnectPinBefore`, then
`sta::dbNetwork::libertyCell`). Synthesis had written the same netlist as under glibc, so the
allocator alone exposed it, most likely a read of freed memory that glibc's heap leaves harmless.

`run.sh` now runs ORFS in three parts: every step up to global routing, detailed routing with
jemalloc preloaded, and the steps after it, each under glibc again. The detailed router gave the
same 1483 violations after its first pass under both allocators on the same global routing, and
took 624 s in place of 802 s of processor time.
