# Characterisation over its CPU budget

The characterisation is meant to take at most 3 CPU minutes a corner at ss_0p665v_125c with
doubled wires. The run of `benches/characterise/run.sh` there took 1015 s of ngspice analysis
time: 36 s for the pulse response, 171 s for the slicer thresholds, 766 s for the mux edges and 41
s for the apertures. At tt_0p70v_25c it took 672 s (33, 146, 456 and 37 s). The limit is not met.

The mux run is most of it. Two phase muxes of 1016 devices each run with their loads for 10.6 ns,
16 codes of 625 ps each, and ngspice evaluates each BSIM-CMG device in about 10 us an iteration,
so the run costs about 70 s a ns at the slow corner. What was tried there:

| Attempt | Figure |
|---|---|
| operating point with both muxes, their loads and the demuxes | 236 s for the operating point alone (source stepping), then 85 s a ns |
| start without an operating point (`uic`) | 80 s a ns |
| KLU in place of the default solver | 64 s a ns, same waveforms |
| trapezoidal rule | 37 s a ns, edges 0.3 ps from gear |
| gear with trtol 20 | 25 s a ns, edges 1.5 to 1.9 ps late, not used |
| codes held 500 ps (8.25 ns) | 344 s at typical, but some codes gave no clean edge |
| codes held 625 ps (10.6 ns), kept | 456 s at typical, 766 s at the slow corner |

A code cannot be held much shorter, because the old line goes off only after three edges of its
synchroniser clock and the edge is read after the next change. The mux cost falls with the device
count of `phase_mux16`.

The threshold run finds six codes on four slicers at once. A bisection took 100 s at typical, 53 s
once the retimers were left out, and the ramp search that replaced it (see the note on the
slicer's history) 117 s at reltol 1e-3 and 131 to 169 s at 3e-4, which the flips need. About two
thirds of the slicer's 85 devices are static trim logic, which costs as much to evaluate as the
latch. The aperture run fell from 122 s to 21 s with a replayed clock that sets no breakpoints,
and rose to 42 s with the 1 ps step limit that the aperture needs.
