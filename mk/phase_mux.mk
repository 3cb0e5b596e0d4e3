.PHONY: phase-mux phase-mux-edge

# the clock_scan test compiles the tool's source into itself
build/tests/test_clock_scan: measure/clock_scan.cpp

# the bench loads the mux as the lane's data mux; phase-mux-edge loads it as the edge mux
phase-mux: build/bin/clock_scan
	$(SIM) phase_mux --out build/sim/phase_mux

phase-mux-edge: build/bin/clock_scan
	PHASE_MUX_LOAD=edge $(SIM) phase_mux --out build/sim/phase_mux_edge
