.PHONY: rtl-lint rtl-synth rtl-unit rtl-gain-sweep reset

rtl_sources := $(wildcard rtl/*.sv)
rtl_modules := $(basename $(notdir $(rtl_sources)))
unit_flags  := -std=c++17 -O2 -I$(CURDIR)/measure -I$(CURDIR)/tb/unit
unit_libs   := -lgtest_main -lgtest -pthread
VERILATOR   ?= verilator
YOSYS       ?= yosys

# every module as its own top, so a warning in a module rx_core leaves unused still shows
rtl-lint:
	@mkdir -p build/rtl
	@status=0; \
	for module in $(rtl_modules); do \
	  $(VERILATOR) --lint-only -Wall --top-module $$module $(rtl_sources) > build/rtl/lint_$$module.log 2>&1 || status=1; \
	  if grep -q '^%' build/rtl/lint_$$module.log; then cat build/rtl/lint_$$module.log; status=1; fi; \
	done; \
	if [ $$status -eq 0 ]; then echo "rtl-lint: $(words $(rtl_modules)) modules clean"; else echo "rtl-lint: failed"; fi; \
	exit $$status

# yosys -q prints only warnings and errors, so any output fails
rtl-synth:
	@mkdir -p build/rtl
	@$(YOSYS) -q -l build/rtl/synth.log \
	  -p 'read_slang $(rtl_sources) --top rx_core; synth -top rx_core; check -assert; select -assert-none t:$$*latch* t:$$_DLATCH*' \
	  > build/rtl/synth.out 2>&1; status=$$?; \
	cat build/rtl/synth.out; \
	if [ $$status -ne 0 ] || [ -s build/rtl/synth.out ] || grep -q '^Warning' build/rtl/synth.log; then \
	  echo "rtl-synth: yosys failed or warned"; exit 1; fi; \
	echo "rtl-synth: rx_core synthesised with no warning"

unit_rx_core := build/rtl/unit/rx_core/test_rx_core
unit_prbs    := build/rtl/unit/prbs_check/test_prbs_check
unit_headers := $(wildcard tb/unit/*.hpp) measure/prbs.hpp
prbs_sources := rtl/prbs_check.sv rtl/prbs_gen.sv rtl/ones_count.sv

unit_rx_core_sources := $(filter-out tb/unit/prbs_check_test.cpp tb/unit/gain_sweep.cpp,$(wildcard tb/unit/*.cpp))

$(unit_rx_core): $(rtl_sources) $(unit_rx_core_sources) $(unit_headers)
	@rm -rf $(@D) && mkdir -p $(@D)
	$(VERILATOR) --cc --exe --build -j 2 -Wall --top-module rx_core -Mdir $(@D) -CFLAGS "$(unit_flags)" \
	  -LDFLAGS "$(unit_libs)" -o $(@F) $(rtl_sources) $(filter %.cpp,$^) > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

$(unit_prbs): $(prbs_sources) tb/unit/prbs_check_test.cpp $(unit_headers)
	@rm -rf $(@D) && mkdir -p $(@D)
	$(VERILATOR) --cc --exe --build -j 2 -Wall --top-module prbs_check -Mdir $(@D) -CFLAGS "$(unit_flags)" \
	  -LDFLAGS "$(unit_libs)" -o $(@F) $(prbs_sources) tb/unit/prbs_check_test.cpp > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

rtl-unit: $(unit_rx_core) $(unit_prbs)
	@status=0; $(unit_prbs) || status=1; $(unit_rx_core) || status=1; exit $$status

# the tracking-gain table of the logic document, on ideal samplers; about a minute
gain_sweep := build/rtl/sweep/gain_sweep
$(gain_sweep): $(rtl_sources) tb/unit/gain_sweep.cpp $(unit_headers)
	@rm -rf $(@D) && mkdir -p $(@D)
	$(VERILATOR) --cc --exe --build -j 2 -Wall --top-module rx_core -Mdir $(@D) -CFLAGS "$(unit_flags)" \
	  -o $(@F) $(rtl_sources) tb/unit/gain_sweep.cpp > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

rtl-gain-sweep: $(gain_sweep)
	$(gain_sweep) | tee build/rtl/gain_sweep.txt

reset:
	signoff sim signoff/edesel.toml reset -j 1 --out build/sim/reset

test_targets += rtl-lint rtl-synth rtl-unit
