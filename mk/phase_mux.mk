.PHONY: phase-mux phase-mux-edge phase-mux-seeds

# the clock_scan test compiles the tool's source into itself
build/tests/test_clock_scan: measure/clock_scan.cpp

# the bench loads the mux as the lane's data mux; phase-mux-edge loads it as the edge mux
phase-mux: build/bin/clock_scan
	$(SIM) phase_mux --out build/sim/phase_mux

phase-mux-edge: build/bin/clock_scan
	PHASE_MUX_LOAD=edge $(SIM) phase_mux --out build/sim/phase_mux_edge

# both muxes as the lane places them over mismatch seeds 1 to 20 at CORNER, both wire loads unless
# WSCALE picks one; not part of the sign-off run, so the bench's own rows go unmeasured, signoff
# sim exits 1 on them and its status is not used
phase_mux_seeds_out = build/sim/phase_mux_seeds_$(CORNER)

phase-mux-seeds: build/bin/mismatch build/bin/char_clock
	@mkdir -p build/sim
	PHASE_MUX_SEEDS="$$(seq 1 20)" $(SIM) phase_mux --out $(phase_mux_seeds_out) > $(phase_mux_seeds_out).log 2>&1 || true
	@for log in $(phase_mux_seeds_out)/spec/phase_mux/*/command.log; do \
	    echo "$$log"; \
	    grep -E '^(seed [0-9]+ |seeds = |spacing_error_worst|odd_skew_worst|odd_codes = |first_pulse_codes = |seeds_over_3ps = |ngspice_cpu_s = )' "$$log"; \
	    grep -q '^seeds = 20$$' "$$log" || { echo "phase-mux-seeds: no summary of 20 seeds in $$log" >&2; exit 1; }; \
	done
