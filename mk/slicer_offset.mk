.PHONY: slicer-offset

# the summary test compiles the tool's source into itself
build/tests/test_slicer_offset_summary: measure/slicer_offset_summary.cpp

# the mismatch run of the slicer offset at CORNER, both wire loads unless WSCALE picks one
slicer-offset: all
	$(SIM) slicer_offset --out build/sim/slicer_offset
