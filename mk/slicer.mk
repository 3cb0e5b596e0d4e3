all: build/bin/slicer_trim_summary

build/bin/slicer_trim_summary: benches/slicer/trim_summary.cpp benches/slicer/trim_summary.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

build/tests/test_slicer_trim: benches/slicer/trim_summary.hpp
