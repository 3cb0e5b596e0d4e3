# phase_mux: Johnson-coded cell not used in the lane

A Johnson-coded phase mux was built and run as an attempt at the cell's device count and at the
stepping bench's CPU budget. It converted the Gray select into eight Johnson bits and gave each bit
one two-flop synchroniser, shared by the two lines at each phase boundary and by both trees, in
place of two flops and a clkn latch on every line. Each line had a nand3 of its phase and its two
boundary signals in each tree, so the old and the new line switched on the same edge, with no
overlap of two phases. The cell had 654 devices against the 876 of `phase_mux16` in the lane. Its
flops were pairs of clocked inverters that hold their nodes dynamically.

The cell is not in the lane for two reasons. Its synchroniser latches do not regenerate, so a
select edge near a synchroniser's clock leaves a partial pulse at a first-level gate far too often.
The lane deck also records the decoder nodes lo0 to lo3 and hi0 to hi3 of the edge mux for the
last segment's loop delays, and that cell has no such nodes.

## Stepping bench and CPU

Every figure below is from the schematic with junction estimates and wire loads.

| Run | Corner | Figure |
|---|---|---|
| `make phase-mux`, cell of commit e5a7700 | every corner, both wire loads | largest step 7.82 to 8.07 ps (8.07 ps at ss_0p665v_125c with doubled wires), shortest period 116.94 ps, worst duty cycle 51.96 %, no short or missing pulse, every row met |
| the same, repeated at commit 2eddb27 | every corner, both wire loads | the same figures and Newton iterations in 98 to 155 s of analysis a run (98 s at ss_0p665v_125c with doubled wires) |
| the same deck cut to 4 ns, both cells side by side | ss_0p665v_125c, single wires | 44.7 s for 4280 iterations against 57.2 s for 4248 on the cell in the lane, 22 % less |
| `signoff sim signoff/edesel.toml lane --corner ss_0p665v_125c --at wscale=2.0`, commit 2eddb27 | ss_0p665v_125c, doubled wires | characterisation mux deck 72.9 s for 5023 iterations |

The cell in the lane took 184 to 368 s a run of the stepping bench in the sign-off run of `.ci/run`
at 44d656e, on a more heavily loaded machine than the runs above.

## Mismatch run

`make phase-mux-seeds CORNER=ss_0p665v_125c WSCALE=2.0` at commit 5295428, seeds 1 to 20, with
`char_clock` reading each code after the other output of the same mux has stepped, gave a worst
data-to-edge spacing error of -3.502 ps (seed 3) and a worst even/odd skew of 3.349 ps (seed 2)
against the lane's 3 ps rows, with five seeds beyond 3 ps. The same run at ss_0p665v_m40c with
doubled wires (commit e963cdd) gave -2.698 and -2.954 ps, with no seed beyond.

## Synchroniser resolution

`make phase-mux-metastability` ran 21 copies of one synchroniser with the load of its four lines
and placed a select edge at a different offset from the clock in each copy. A select edge inside
the window below leaves a first-level gate more than 20 % of vdd from both rails halfway through
its phase's pulse. The widest window was at the clkn gate of line 0, which boundary 8 turns on.

| Corner, doubled wires | Commit | Window | Mean time between failures, a change every 500 ps | at the 5000 ppm spread-spectrum peak | at a steady 300 ppm |
|---|---|---|---|---|---|
| ss_0p665v_125c | 2eddb27 | 0.96 ps | 65 ns | 0.20 us | 3.4 us |
| ss_0p665v_m40c | 949b2d4 | 0.16 ps | 0.38 us | 1.2 us | 20 us |
| tt_0p70v_25c | 13f418f | 0.048 ps | 1.3 us | 4.0 us | 67 us |
| ff_0p735v_m40c | 13f418f | 0.0076 ps | 8.2 us | 26 us | 0.43 ms |

The master's window stayed at 20.8 to 21.4 ps over the 50 ps of its hold at ss_0p665v_125c, so the
latch has no regeneration time constant. A copy with keepers in the first flop (750 devices)
regenerated with a time constant of about 10 ps and narrowed boundary 0's windows tenfold, but
boundary 8 stayed at 1.1 ps. Every figure is short of a product life of ten years by more than ten
orders of magnitude. About 400 ps more regeneration, at least three more static flops a
synchroniser, would be needed, which takes the cell past the 876 devices of the cell in the lane.

## Outcome

The stepping bench met every row on the Johnson-coded cell and its CPU came within the 2 CPU
minutes a run at ss_0p665v_125c only. The cell in the lane stays. Its new line is on for a period
before the old one goes off, so a metastable first flop only delays an on edge into a pulse of the
old line, and only a flop undecided for about 190 ps could cut a pulse. It keeps its 876 devices,
and the stepping bench's CPU budget stays on the pending list (failure note "Phase-mux bench over
its CPU budget").
