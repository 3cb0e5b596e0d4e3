# Lane transient stopped at the fast corner in the slicers' evaluation

At ff_0p735v_m40c the whole-lane transient stopped with "timestep too small". With single wires,
the trapezoidal rule, KLU and a 5 ps step limit (data code 3, trim code 32 on every slicer, boost
code 6, mismatch seed 1) it stopped at 1.18 ns, naming the node between the channel's T line and
its connector. The lane bench then repeated the run at smaller step limits, so the corner took 15
to 20 CPU minutes.

## Cause

The node that ngspice names is not the cause. ngspice reports the first node of its matrix that
failed the convergence test, and when the failure comes from a diverged Newton iteration every
node fails it, so the name follows the netlist order (the T line in the lane, a phase net in the
smaller decks). The stops in the notes on the lane's T line and on the phase-mux bench at the fast
corner were of this kind. The cause was found with a wrapper around the kit's OSDI model, used only for
this search, that printed every device evaluation with a terminal beyond 1.5 V.

In the time step that holds a slicer's evaluation, the first Newton iterate takes an integration
node (drain_p or drain_n) about 1 V below ground. At this corner the node has about 1.2 fF and is
discharged by some 0.4 mA, so it falls within about a picosecond, and a 5 ps step extrapolates
that current far past the rail. The cross-coupled NMOS then throws the integration node and the
latch node of the same side between about -1.0 V and +1.8 V, where their junction diodes conduct.
At -40 °C Newton comes back from there by about kT/q (20 mV) an iteration, because the kit's
BSIM-CMG, compiled for ngspice, has no voltage limiting. The step then runs out of iterations
(ngspice 45 allows at least 100 whatever `itl4` says) and ngspice retries a shorter step from the
failed iterate rather than from the last accepted point. Every retry starts further off, the
solution turns to NaN, and the run stops at the minimum step.

The slicer was the source. In a deck of one slicer with its retime_ff, driven by 40 ns of random
data at 16 GBd (320 decisions) at ff_0p735v_m40c, Newton passed 1.5 V at 117 time points with a
5 ps step limit and at none with 3 ps. In the lane with a 3.5 ps limit, 78 % of the device
evaluations beyond 1.5 V were in the slicers, and the run still stopped at 3.43 ns. Once the
slicers were calmed, the next excursions came from the edge clock buffer, whose outputs had
nothing behind them and swung within a fraction of a picosecond, and from the retimers.

## Fix, not yet in the design

A capacitor between the two integration nodes ran the lane through (table below), but each
decision left charge on it, and the trim was no longer monotonic (steps up to 8.5 mV at
tt_0p70v_25c and 12.3 mV at ss_0p665v_125c). A pmos that empties it during precharge restored the
trim and cost about 3 ps of resolution at the slow corners. The fix tried last is 1.25 fF times
cscale from each integration node to ground, an 8 fF dummy wire on each output of the spare edge
clock buffer, and a first step limit of 4 ps. On a copy of the design with it, the lane bench met
every row at tt_0p70v_25c (475 s of whole-lane transient), and the lane deck alone ran through at
ff_0p735v_m40c in 492 s without a repeated run. It costs 0.7 to 1.5 ps of resolution, 11 to 15 uA
a slicer and 0.6 to 1.3 ps of aperture, and the characterisation's threshold scan then failed at
an operating point at ff_0p735v_m40c. The change is not in the design yet. Until it is, the lane
bench starts the whole-lane run at this corner with a 3 ps limit, which also passed 1.5 V at no
time point in the one-slicer deck below. On the logic's codes the lane then ran through at its
first attempt with single wires (3867 time points, 18966 Newton iterations, the figures of the
earlier run that had reached 3 ps after stopping at 5 and 4 ps). Those two stopped attempts had
cost 270 s of analysis with single wires and 352 s with doubled wires.

## Attempts

Lane transient alone at ff_0p735v_m40c, single wires, codes as above, trapezoidal rule and KLU,
5 ps unless stated. Capacitors marked fixed do not scale with the corner.

| Change | Result |
|---|---|
| none | stopped at 1.18 ns |
| none, 3.5 ps limit | stopped at 3.43 ns |
| none, gear | stopped at 0.52 ns |
| none, trapezoidal rule with `xmu=0.3` | stopped at 0.42 ns |
| none, `itl4=100` | stopped at 1.18 ns, the same iterations as the default |
| spare buffer dummy wire | stopped at 0.46 ns |
| 2 fF fixed from each integration node to ground | ran through, 537 s |
| the same and the spare buffer dummy wire | ran through, 435 s |
| 1.5 fF fixed to ground and the dummy wire | stopped at 7.43 ns, slicer d0 |
| 3 fF fixed to ground, no dummy wire | stopped at 7.41 ns, edge clock buffer |
| 2 fF times cscale to ground (1.6 fF here) and the dummy wire | stopped at 5.30 ns; doubled wires ran through |
| 4 fF times cscale between the integration nodes and the dummy wire | stopped at 8.46 ns |
| 6 fF times cscale between them and the dummy wire | stopped at 7.33 ns |
| 1 fF times cscale to ground, 4 fF times cscale between, dummy wire | stopped at 0.18 ns, slicer e0 at start-up |
| 4 fF times cscale between, dummy wire, 4 ps limit | ran through, 517 s; at tt_0p70v_25c 410 s |

The capacitance to ground works as well, but it draws C times VDD each cycle. At 2 fF it raised
the slicer's supply current with doubled wires to 148.8 uA at tt_0p70v_25c and 153.1 uA at
ff_0p735v_m40c, against the plan's 0.15 mA, and it would have to scale with cscale, which is
smallest at the fast corner.

The one-slicer deck above gave these counts of time points (and device evaluations) beyond
1.5 V. The resolution times at 5 mV, q rising and falling, come from the slicer bench's
resolution deck run on the variant at ss_0p665v_125c and ss_0p665v_m40c with doubled wires.

| Slicer | Time points (evaluations) | ss_0p665v_125c (ps) | ss_0p665v_m40c (ps) |
|---|---|---|---|
| as it stood | 117 (15187) | 46.5 / 45.4 | 40.2 / 41.4 |
| latch nodes +0.5 fF fixed | 77 (4441) | 51.0 / 50.3 | 42.7 / 43.9 |
| tail 16 fins in place of 32 | 65 (2719) | 50.5 / 49.3 | 43.1 / 44.1 |
| integration nodes +1 fF fixed to ground | 26 (458) | 47.4 / 46.4 | 40.9 / 42.1 |
| integration nodes +2 fF fixed to ground | 58 (2385) | 47.0 / 45.9 | 41.6 / 42.5 |
| integration nodes +3 fF fixed to ground | 53 (245) | 46.2 / 44.8 | 41.6 / 42.1 |
| 2 fF fixed between the integration nodes | 65 (785) | 45.7 / 44.1 | 41.2 / 42.0 |
| 4 fF fixed between the integration nodes | 66 (1664) | 44.2 / 42.4 | 40.5 / 40.8 |
| output stage replaced by linear loads | 35 (5666) | not run | not run |
| as it stood, 3 ps step limit | 0 (0) | | |
| as it stood, gear | 91 (1002) | | |

Adding 1 fF to each latch node moved the one-slicer decks' stop from 20.5 ns to past 40 ns, but
lost a decision at ss_0p665v_125c with doubled wires, and 4 fins in place of 8 on the cross NMOS
or 6 in place of 12 on the q pull-ups made the stops earlier.
