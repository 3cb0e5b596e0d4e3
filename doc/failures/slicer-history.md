# Slicer flip that follows its recent inputs

The specification allows a slicer's flip to move by at most 1 mV between 16 periods of +50 mV and
16 periods of -50 mV at its input. With the 7-bit trim the `slicer_history` bench misses it in six
of its eight runs, by the most at ss_0p665v_125c with single wires (3.17 mV, d1 at level 64). At
typical it gives 1.27 mV with single wires and 1.80 mV with doubled wires, and with doubled wires
ss_0p665v_m40c (0.50 mV) and ff_0p735v_m40c (0.41 mV) meet it. The bench README gives every flip.
At level 64, where the slicer's own decisions follow the history, the flip lies up to 3.17 mV
higher after +50 mV than after -50 mV at typical with both wire loads and at ss_0p665v_125c with
single wires. Near the ends of the trim range its decisions are the same after both histories,
and the flip still moves by up to 1.67 mV with the level of the line.

## Figures of the first bench

The figures further down in this note, from 2.44 mV at typical up to more than 10 mV at
ss_0p665v_125c with doubled wires, were taken on the first version of the bench, and much of them
was the bench's. It put the history level back on the line 6.25 ps after the measured slicer's
clock had crossed half supply at the source, 5.4 ps after the crossing at the pin, while the latch
was still integrating. A stepped-line deck on the bench circuit found that a line step at that
instant still carries 1.4 % of its size into the decision at typical and 11 % at ss_0p665v_125c
with doubled wires, where the line's time constant is 6.5 ps. With 100 mV between the two history
levels that moved the flip by about 1.4 mV and about 12 mV. The same bench put d1's test value on
the line 25 ps before d1's sample, which left it 2.7 mV short at that corner. The present bench
puts each test value on the line 46 ps ahead of the sample and keeps it until 16 ps after. The
comparisons in the sections below were made on one bench at a time and still rank the variants,
but their sizes are not those of the slicer alone.

## Neighbour that changes its decision

A neighbour that samples a quarter period before a measured slicer now sees the settled test value.
With e0 and e1 at level 64, as in the first bench, e1 decided 1 on d0's test value after both
histories, so it changed its decision only after -50 mV. At tt_0p70v_25c with single wires, three
periods of history and reltol 3e-4 that moved d0's flip at level 4 from 93.83 mV after +50 mV to
86.22 mV after -50 mV, 7.61 mV apart, while at ss_0p665v_125c with doubled wires the same
arrangement gave 0.50 mV. e1's output switches about 27 ps after its clock at typical and 47 ps at
the slow corner, so at typical its transition falls into d0's aperture 31.25 ps later. This is the
kick of a neighbour's new decision, not a state that the measured slicer keeps, and it belongs to
the lane's data-dependent threshold. The bench therefore holds e0 at level 4 and e1 at level 123,
where they make the same decision at every sample. With them there the change of d0 at level 4 is
0.22 mV at typical.

## Cause, as far as it was traced

The trim gates are not the cause. On a single slicer with the bench stimulus of the slicer benches
(single-slicer test deck, tt_0p70v_25c, single wires, first flip found in 11 halvings and the
flips after the two histories in a window of ±4 mV, 7 halvings), the flips after the two
histories differed by:

| Variant | Level 0 | Level 64 | Level 127 |
|---|---|---|---|
| one ladder on the p gate, 24 kohm, no hold capacitor | 0.63 mV | 0.63 mV | 1.00 mV |
| the same with a tenfold stiffer gate (2.4 kohm) | 0.75 mV | 0.87 mV | 1.19 mV |
| the same without the retime_ff on q | | 0.87 mV | 1.19 mV |
| complementary ladders, 8-fin pair | 1.06 mV | 0.69 mV | 1.06 mV |
| complementary ladders with 6-fin precharge devices on the integration nodes | 0.63 mV | | |

A tenfold stiffer gate and the next stage change nothing, while stronger precharge devices on the
integration nodes cut the change at level 0 from 1.06 to 0.63 mV. The latch is therefore not fully
restored between decisions, and its next decision leans on the last ones.

Among the lane neighbours the change is larger. The neighbour that samples a quarter period
before a measured slicer decides on the history's sign and kicks the line just before the
measured sample. With the line held at +50 mV for the last sample of each neighbour before the
test, after either history, the largest change at typical with single wires was still 1.69 mV
(d1 at levels 123 and 64, against 2.44 mV in the bench), on a copy of the bench that was not kept.
Most of the change is therefore the slicers' own.

## Not done

On a copy of the project, not kept, the integration nodes' precharge devices were raised from 3
to 6 fins and the history bench rerun with single wires. At typical the largest change grew from
2.44 to 4.88 mV (d1 at level 123), while d0 at levels 4 and 64 improved to 0.38 and 0.19 mV and d1
at level 64 stayed at 2.06 mV. At ss_0p665v_125c three flips still left their window. Stronger
precharge alone is therefore not the fix, and no other change to the latch was tried.

## Output stage, equalisation and neutralisation

Three further changes were tried on the history bench, each with one wire load a run unless a row
says otherwise. The output stage was first isolated from the latch nodes. In the design the
12-fin pull-ups of q and qb have their gates on the latch nodes, so a latch node sees a channel
to a q at `vdd` or a device in saturation to a q at `vss`, and its load depends on the last
decision. In the isolated stage every latch node drives only its set or reset inverter, and a
second inverter of 2 and 4 fins (`set_b`, `reset_b`) drives the 12-fin pull-up and the keeper
that the latch node drove before. That stage costs one inverter in the rising path, so the hybrid
stage adds back a 6-fin pull-up from each latch node for the first part of the edge.

| Variant | Corner | wscale | d0 at level 4 | d1 at level 123 | d0 at level 64 | d1 at level 64 | history_mv |
|---|---|---|---|---|---|---|---|
| design | tt_0p70v_25c | 1 | 2.44 | 0.19 | 0.56 | 2.06 | 2.44 |
| isolated output stage | tt_0p70v_25c | 1 | 3.19 | 0.00 | 0.00 | 0.00 | 3.19 |
| isolated output stage | tt_0p70v_25c | 2 | 1.13 | 1.13 | 0.94 | 0.56 | 1.13 |
| hybrid output stage | tt_0p70v_25c | 1 | 0.00 | 3.19 | 1.13 | 1.69 | 3.19 |
| hybrid output stage | tt_0p70v_25c | 2 | 2.06 | 0.94 | 0.19 | 2.25 | 2.25 |
| hybrid output stage | ss_0p665v_125c | 1 | 5.63 | 5.44 | 2.81 | 5.63 | 5.63 |
| hybrid output stage | ss_0p665v_125c | 2 | at least 10.88, at the window edge | 6.00 | at least 9.75, at the window edge | 4.50 | at least 10.88 |
| hybrid output stage | ss_0p665v_m40c | 1 | at least 1.13, at the window edge | 3.56 | 1.69 | 2.06 | at least 3.56 |
| hybrid output stage | ss_0p665v_m40c | 2 | 7.50 | 5.44 | 6.00 | 4.50 | 7.50 |
| hybrid, 0.18 fF from each drain to the opposite input | tt_0p70v_25c | 1 | at least 5.81, at the window edge | 1.31 | 0.19 | 2.63 | at least 5.81 |
| hybrid, 2-fin equalisers across the latch nodes and across the drains on the precharge phase | tt_0p70v_25c | 1 | at least 9.00, at the window edge | 5.44 | 0.00 | 1.88 | at least 9.00 |

All figures are in mV, each the change of the flip between the two histories. The isolated stage
misses the resolution: at ss_0p665v_125c with single wires q rises 44.3 ps after the clock
(37.9 ps in the design), and 54.5 ps with doubled wires. The hybrid stage rises in 39.6 ps and
47.5 ps, the same as the design with doubled wires. A 4-fin fast pull-up gave 40.7 and 49.1 ps.
The 0.18 fF of the neutralising capacitors is the gate-drain overlap of a 16-fin input device from
the model's `cgdo`.

The isolated stage cancels the change at level 64 at typical with single wires, and the hybrid
stage, which keeps half of the pull-up load on the latch nodes, leaves 1.13 and 1.69 mV there.
Neither cancels it at the ends of the trim range, where the measured slicer makes the same decision
after both histories, so its own last decision cannot be the cause there. At level 4 and 123 only
the neighbours at level 64 and the line change with the history. d1 at level 123 moves against
the history, as a kick from e0, a quarter period before it, would move it, and the neutralising
capacitors cut that change from 3.19 to 1.31 mV. d0 moves with the history at the slow corner.
Note that the bench returns the line to the history value 6.25 ps after d0's clock source
crosses half supply, and the aperture delay at the pins is 4 to 5 ps at the slow corners, so d0
may still integrate while the line moves towards the history value. The neutralising
capacitors and the equalisers make d0 at level 4 worse, and neither was kept.

To separate that movement of the line, a copy of the bench, not kept, held the line at d0's
test value until d1's test instead of returning it to the history value. At ss_0p665v_125c with
single wires it gave the changes below (mV). e0 then samples d0's test value, so its decision no
longer follows the history either.

| Variant | d0 at level 4 | d1 at level 123 | d0 at level 64 | d1 at level 64 |
|---|---|---|---|---|
| design | not measured, both flips at the window edge | 6.94 | 2.81 | 8.63 |
| hybrid output stage | 0.38 | 6.19 | 1.31 | 6.56 |
| design, every ladder resistor a tenth (a diagnostic, far over the supply budget) | 0.19 | 4.69 | 2.25 | 8.06 |
| design, precharge doubled (8 fins on the latch nodes, 6 on the integration nodes) | not measured, both flips at the window edge | at least 8.06, at the window edge | 3.38 | 9.19 |

With the line held, the change of d0 at level 4 falls from 5.63 to 0.38 mV with the hybrid stage,
and at level 64 d0 now moves against the history like d1. Most of d0's change in the bench is
therefore the line that moves during d0's own evaluation. d1 still changes by 6.6 to 8.6 mV against
the history at level 64, and by 6.2 to 6.9 mV at level 123, where its decision is 1 after both
histories and no neighbour decides on the history's sign. That part follows the input level of the earlier periods rather than the
last decisions. Stiffer trim gates change it little and stronger precharge makes it worse, so
neither the trim gates nor an incomplete reset explains it, and its cause was not found.

No variant improves every run at both corners. The hybrid stage gains at ss_0p665v_125c with
single wires (at least 9.00 to 5.63 mV), at typical with doubled wires (3.56 to 2.25 mV) and at
ss_0p665v_m40c with doubled wires (8.25 to 7.50 mV), and loses at typical with single wires
(2.44 to 3.19 mV), so the design was kept unchanged.

## Attempt seven: the output stage's load on the settled bench

The change at level 64 follows the slicer's own last decisions, and the 12-fin pull-ups of q and
qb load the latch nodes differently with q high and q low. Three ways of making that load the
same after both decisions were run on copies of the project, one `signoff sim` run for each cell with the present bench (two periods
of history, reltol 1e-4), each changing `circuits/slicer.sp` only. The isolated and hybrid stages
are those of the section above, the hybrid one with a 4-fin direct pull-up. The mirror loads add
to each latch node a PMOS gate whose source and drain sit on the other output, so that each latch
node sees one channel at `vdd` and one at `vss` whatever q holds. The table gives `history_mv` in
mV and the worst clock-to-q time of the resolution bench at 5 mV, rising and falling, at
ss_0p665v_125c.

| Variant | tt, wscale 1 | tt, wscale 2 | ss_0p665v_125c, wscale 1 | ss_0p665v_125c, wscale 2 | q at wscale 1 (ps) | q at wscale 2 (ps) |
|---|---|---|---|---|---|---|
| design | 1.27 | 1.80 | 3.17 | 1.30 | 37.9 / 38.5 | 47.5 / 46.2 |
| isolated output stage | 0.64 | 0.41 | 1.92 | 3.88 | 44.3 / 37.6 | 54.5 / 45.2 |
| hybrid output stage, 4-fin direct pull-up | 1.11 | 1.11 | 1.70 | 2.36 | 40.7 / 38.1 | 49.1 / 45.7 |
| mirror loads of 12 fins | 5.56 | | 14.75 | | | |
| mirror loads of 2 fins | 0.38 | 0.30 | 1.14 | 3.88 | 39.8 / 40.5 | 49.8 / 48.9 |

The mirror loads of 2 fins also gave 1.27 and 0.50 mV at ss_0p665v_m40c and 1.11 and 0.66 mV at
ff_0p735v_m40c (single and doubled wires), against 1.50, 0.50, 1.67 and 0.41 mV in the design.
Mirror loads of 12 fins reverse the change at level 64 to -14.75 mV, so the last decision's load
is a strong lever, and 2 fins come close to cancelling it at typical. At ss_0p665v_125c with
doubled wires, however, the design is already nearly neutral at level 64 (0.48 and 0.09 mV), and
every variant that takes the decision's load off the latch nodes reverses it there, to about
-3.9 mV with the isolated stage and the 2-fin mirror loads. A second part of opposite sign thus
grows with the wire load at that corner, and its source was not found. The 2-fin mirror loads
also slow q to 40.5 ps with single wires, past the 40 ps that the resolution allows, and the
hybrid stage to 40.7 ps. No variant was kept, and the copies were not kept either.
