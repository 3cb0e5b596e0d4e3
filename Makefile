# edesel receiver lane

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
PYTHON   ?= /usr/bin/python3
CORNER   ?= tt_0p70v_25c

# local runs of a sign-off bench: one corner, both wire loads unless WSCALE picks one
SIM = signoff sim signoff/edesel.toml -j 1 --corner $(CORNER) $(if $(WSCALE),--at wscale=$(WSCALE))

tools   := $(patsubst measure/%.cpp,build/bin/%,$(wildcard measure/*.cpp))
tests   := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))
scripts := $(sort $(wildcard tests/test_*.sh))

.PHONY: all test check lane clean
all: $(tools) $(tests)

build/bin/%: measure/%.cpp $(wildcard measure/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure -o $@ $<

build/tests/%: tests/%.cpp $(wildcard measure/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeasure -Itests -o $@ $< -lgtest_main -lgtest -pthread

include $(wildcard mk/*.mk)

# mk/*.mk add their own checks to test_targets
test: all $(test_targets)
	@status=0; \
	for t in $(tests); do $$t || status=1; done; \
	for s in $(scripts); do bash $$s || status=1; done; \
	exit $$status

lane: all
	$(SIM) lane --out build/sim/lane

check: all
	$(MAKE) test
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || echo "none"
	signoff run signoff/edesel.toml

clean:
	rm -rf build
