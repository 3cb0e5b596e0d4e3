# Front-end benches found no operating point with the real slicer load

With the four slicers, their retime_ff cells, and the demux14 and clkdiv4 behind d1 on the CTLE output, the AC bench at ss_0p665v_m40c found no operating point. Dynamic and true gmin stepping failed, source stepping failed, and the transient operating point stopped with "timestep too small". At typical, source stepping alone reached it after about 30 s, and the return-loss run took 55 s. The demux and divider flops hold their values on floating nodes while their clocks are held, and the divider's toggle loop has no DC solution of its own, so the operating point is ill-posed. A 1 Gohm shunt on every node made it worse.

The AC and DC benches now use a held-clock load, `ctle_slicer_load_held`, in which d1 drives a retime_ff on clk_dp in place of its demux, with a 10 Gohm shunt on every node for the retime_ff slaves. The retime_ff input (8 + 6 fins) is larger than the demux input, and a slicer output at a rail carries no AC signal back to the CTLE. The eye bench keeps the demux and divider and starts with `uic` from the front end's own operating point, with every front-end node set by `.ic`, as the lane does. The slicer benches needed the same shunt at ss_0p665v_m40c once q drove a real retime_ff.
