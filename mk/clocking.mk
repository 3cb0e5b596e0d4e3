# retime_ff, clkdiv4 and demux14 benches through signoff sim on their own configuration, which
# takes the corners from the locked limits; CI does not run them
clocking_sim = signoff sim benches/demux/benches.toml -j 1

.PHONY: clocking-benches retime-bench demux-bench

# both decks at every corner and both wire loads
clocking-benches:
	$(clocking_sim) retime_ff demux --at wscale=1.0,2.0 --out build/sim/clocking

retime-bench:
	$(clocking_sim) retime_ff --corner $(CORNER) $(if $(WSCALE),--at wscale=$(WSCALE)) --out build/sim/retime_ff

demux-bench:
	$(clocking_sim) demux --corner $(CORNER) $(if $(WSCALE),--at wscale=$(WSCALE)) --out build/sim/demux

# the lane_clocks test compiles the tool's source into itself
build/tests/test_lane_clocks: measure/lane_clocks.cpp
