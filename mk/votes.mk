.PHONY: rtl-votes

# the phase detector alone, for the lane's last segment and its tests
votes_dir     := build/rtl/votes
votes_vdir    := $(votes_dir)/verilated
votes_rtl     := rtl/phase_detector.sv rtl/ones_count.sv
votes_headers := tb/votes/detector_votes.hpp $(wildcard measure/*.hpp)
votes_cxxflags = $(CXXFLAGS) -Itb/votes -Imeasure -Itests -isystem $(votes_vdir) \
                 -isystem $(verilator_root)/include -isystem $(verilator_root)/include/vltstd
votes_libraries := $(votes_vdir)/Vphase_detector__ALL.a $(votes_vdir)/libverilated.a -pthread

all: build/bin/edge_votes

$(votes_vdir)/built: $(votes_rtl)
	rm -rf $(votes_vdir)
	mkdir -p $(votes_vdir)
	$(VERILATOR) --cc --build -j 1 --top-module phase_detector --Mdir $(votes_vdir) \
	    -CFLAGS "-O2 -std=c++17" $(votes_rtl) > $(votes_dir)/verilator.log 2>&1 || { cat $(votes_dir)/verilator.log; exit 1; }
	touch $@

build/bin/edge_votes: tb/votes/edge_votes.cpp $(votes_headers) $(votes_vdir)/built
	@mkdir -p $(@D)
	$(CXX) $(votes_cxxflags) -o $@ $< $(votes_libraries)

build/tests/test_edge_votes: tb/votes/edge_votes_test.cpp $(votes_headers) tests/scratch.hpp $(votes_vdir)/built
	@mkdir -p $(@D)
	$(CXX) $(votes_cxxflags) -o $@ $< $(votes_libraries) -lgtest_main -lgtest

rtl-votes: build/tests/test_edge_votes build/bin/edge_votes
	build/tests/test_edge_votes

test_targets += rtl-votes

# the loop latency test compiles the tool's source into itself
build/tests/test_loop_latency: measure/loop_latency.cpp
