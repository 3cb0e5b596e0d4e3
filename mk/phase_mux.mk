.PHONY: phase-mux

# the clock_scan test compiles the tool's source into itself
build/tests/test_clock_scan: model/clock_scan.cpp

phase-mux: build/bin/clock_scan
	@dir=$$PWD/build/phase_mux/$(CORNER)_w$(WSCALE); mkdir -p $$dir; \
	benches/header.sh $(CORNER) $(WSCALE) > $$dir/header.sp; \
	cp circuits/phase_mux16.sp $$dir/netlist.sp; \
	printf 'osdi %s\nset num_threads=1\n' "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > $$dir/.spiceinit; \
	SIGNOFF_HEADER=$$dir/header.sp SIGNOFF_NETLIST=$$dir/netlist.sp SIGNOFF_DIR=$$dir bash benches/phase_mux/run.sh
