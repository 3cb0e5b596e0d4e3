.PHONY: slicer-history

# the slicer history bench at CORNER, both wire loads unless WSCALE picks one
slicer-history: build/bin/slicer_history_summary
	$(SIM) slicer_history --out build/sim/slicer_history
