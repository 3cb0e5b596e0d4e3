.PHONY: phase-mux

# the clock_scan test compiles the tool's source into itself
build/tests/test_clock_scan: model/clock_scan.cpp

phase-mux: build/bin/clock_scan
	bash benches/local.sh phase_mux $(CORNER) $(WSCALE)
