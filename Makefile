# edesel receiver lane

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
PYTHON   ?= /usr/bin/python3
CORNER   ?= tt_0p70v_25c
WSCALE   ?= 1.0

tools   := $(patsubst model/%.cpp,build/bin/%,$(wildcard model/*.cpp))
tests   := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))
scripts := $(sort $(wildcard tests/test_*.sh))

.PHONY: all test check lane lane-standins clean
all: $(tools) $(tests)

build/bin/%: model/%.cpp $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ $<

build/tests/%: tests/%.cpp $(wildcard model/*.hpp) tests/check.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -Itests -o $@ $<

include $(wildcard mk/*.mk)

test: all
	@status=0; \
	for t in $(tests); do $$t || status=1; done; \
	for s in $(scripts); do bash $$s || status=1; done; \
	exit $$status

lane: all
	STANDINS="$(STANDINS)" bash benches/local.sh lane $(CORNER) $(WSCALE)

lane-standins: all
	STANDINS="rx_term ctle_stage slicer phase_mux16 retime_ff clkdiv4 demux14" bash benches/local.sh lane $(CORNER) $(WSCALE)

check: all
	$(MAKE) test
	signoff run signoff/edesel.toml

clean:
	rm -rf build
