clocking_corners := tt_0p70v_25c ss_0p665v_125c ss_0p665v_m40c ff_0p735v_m40c
clocking_rundir  ?= build/clocking

.PHONY: clocking-benches
clocking-benches:
	@mkdir -p $(clocking_rundir)
	@status=0; \
	for deck in retime_ff demux; do \
	  for corner in $(clocking_corners); do \
	    for w in 1.0 2.0; do \
	      echo "== $$deck $$corner wscale $$w"; \
	      benches/demux/run.sh benches/demux/$$deck.sp $$corner $$w $(abspath $(clocking_rundir)) || status=1; \
	    done; \
	  done; \
	done; \
	exit $$status
