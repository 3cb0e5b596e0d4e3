.PHONY: phase-mux

# the clock_scan test compiles the tool's source into itself
build/tests/test_clock_scan: measure/clock_scan.cpp

phase-mux: build/bin/clock_scan
	$(SIM) phase_mux --out build/sim/phase_mux
