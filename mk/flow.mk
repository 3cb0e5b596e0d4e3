.PHONY: flow flow-plot

flow_results := build/flow/results/asap7/rx_core/base

# the flow bench: the whole ORFS run into build/flow, then both corners timed
flow:
	signoff sim signoff/edesel.toml flow -j 1 --out build/sim/flow

# the committed layout plot, from the last flow run
flow-plot:
	@test -n "$(PYTHON_EXE)" || { echo "flow-plot: PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) flow/plot_layout.py --gds $(flow_results)/6_final.gds --output doc/plots/flow_layout.png
