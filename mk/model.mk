.PHONY: model model-speed logic-bench logic-char

VERILATOR ?= verilator
# the logic the model wraps; another checkout's rtl/ can stand in while working
MODEL_RTL ?= rtl
# the committed characterisation the logic bench and the speed benchmark run on
LOGIC_CHAR ?= tests/cases/logic_char

model_dir     := build/model
model_vdir    := $(model_dir)/verilated
model_rtl     := $(sort $(wildcard $(MODEL_RTL)/*.sv))
model_headers := $(wildcard model/*.hpp) $(wildcard measure/*.hpp)
model_objects := $(model_dir)/link.o $(model_dir)/procedures.o
verilator_root = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
model_cxxflags = $(CXXFLAGS) -Imodel -Imeasure -isystem $(model_vdir) -isystem $(verilator_root)/include \
                 -isystem $(verilator_root)/include/vltstd
model_libraries := $(model_vdir)/Vrx_core__ALL.a $(model_vdir)/libverilated.a -pthread

model: build/bin/link build/bin/logic_bench
all: model

# verilator builds the model and its runtime library with its own makefile
$(model_vdir)/built: $(model_rtl)
	@test -n "$(model_rtl)" || { echo "model: no SystemVerilog under $(MODEL_RTL)/" >&2; exit 1; }
	rm -rf $(model_vdir)
	mkdir -p $(model_vdir)
	$(VERILATOR) --cc --build -j 1 --top-module rx_core --Mdir $(model_vdir) -O3 \
	    -CFLAGS "-O2 -std=c++17" $(model_rtl)
	touch $@

$(model_dir)/%.o: model/%.cpp $(model_headers) $(model_vdir)/built
	@mkdir -p $(@D)
	$(CXX) $(model_cxxflags) -c -o $@ $<

build/bin/link: model/link_main.cpp $(model_objects) $(model_headers)
	@mkdir -p $(@D)
	$(CXX) $(model_cxxflags) -o $@ $< $(model_objects) $(model_libraries)

build/bin/logic_bench: tb/logic/logic_bench.cpp $(model_objects) $(model_headers)
	@mkdir -p $(@D)
	$(CXX) $(model_cxxflags) -o $@ $< $(model_objects) $(model_libraries)

# unit tests of the model's own parts, which need no Verilated logic
build/tests/test_model_%: tests/test_model_%.cpp $(model_headers) tests/scratch.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -Imeasure -Itests -o $@ $< -lgtest_main -lgtest -pthread

# a benchmark, not a test: data bits simulated per second of one core after training
model-speed: build/bin/link
	build/bin/link speed --char $(LOGIC_CHAR)

logic-bench: build/bin/logic_bench
	bash tb/logic/run.sh

# the logic bench's characterisation, made by the model bench at typical and copied here; the
# bench's rows of parts not built yet print no figure, so the run's verdict is shown and not
# used, and copy_char.sh fails on a missing or empty characterisation file
logic-char: all
	signoff sim signoff/edesel.toml model -j 1 --corner tt_0p70v_25c --at wscale=1.0 --out build/sim/model-logic-char \
	    || echo "logic-char: the model bench's verdict above is not used here"
	bash tb/logic/copy_char.sh build/sim/model-logic-char $(LOGIC_CHAR)

# the model bench at every corner with doubled wire loads, outside the sign-off run; the
# datasheet's doubled-wire table takes lock time and jitter tolerance from these runs
model_corners := tt_0p70v_25c ss_0p665v_125c ss_0p665v_m40c ff_0p735v_m40c
.PHONY: model-wire2x
model-wire2x: all
	status=0; for corner in $(model_corners); do \
	    signoff sim signoff/edesel.toml model -j 1 --corner $$corner --at wscale=2.0 \
	        --out build/sim/model-wire2x-$$corner || status=1; \
	done; exit $$status

# the tracking-gain table: train, lock, offset and jtol at each kp and ki setting, on the logic
# bench's characterisation unless GAIN_CHAR names a model bench run's char folder
GAIN_CHAR ?= $(LOGIC_CHAR)
gain_corner   = $(shell awk '$$1 == "corner" { print $$2 }' $(GAIN_CHAR)/pulse.txt)
gain_dir      = build/model-gains/$(gain_corner)
gain_settings := $(foreach kp,0 1 2 3,$(foreach ki,0 1 2 3,kp$(kp)ki$(ki)))
.PHONY: model-gains
model-gains: build/bin/link
	@test -n "$(gain_corner)" || { echo "model-gains: no corner in $(GAIN_CHAR)/pulse.txt" >&2; exit 1; }
	$(MAKE) $(foreach setting,$(gain_settings),$(gain_dir)/$(setting).txt) GAIN_CHAR=$(GAIN_CHAR)
	$(PYTHON) model/gain_table.py --output $(gain_dir)/table.rst $(foreach setting,$(gain_settings),$(gain_dir)/$(setting).txt)

build/model-gains/%.txt: build/bin/link
	@mkdir -p $(@D)
	setting=$(notdir $*); kp=$${setting#kp}; kp=$${kp%%ki*}; ki=$${setting##*ki}; \
	gain="--char $(GAIN_CHAR) --kp $$kp --ki $$ki"; \
	/usr/bin/time -o $@.cpu -f 'user_s = %U\nsys_s = %S' bash -c "set -e; \
	    build/bin/link train $$gain; build/bin/link lock $$gain; build/bin/link offset $$gain; \
	    build/bin/link jtol $$gain" > $@.part && cat $@.cpu >> $@.part && rm $@.cpu && mv $@.part $@

# the margin scan and the training trace at typical, their data kept as the plot tests' inputs
.PHONY: model-plots
model-plots: build/bin/link
	build/bin/link margin --char $(LOGIC_CHAR) --reach 8 --bits 1000000 --data tests/cases/plots/model_margin.txt
	build/bin/link train --char $(LOGIC_CHAR) --trace tests/cases/plots/training_trace.txt
	$(PYTHON) model/plot_margin.py tests/cases/plots/model_margin.txt --output doc/plots/model_bathtub.png
	$(PYTHON) model/plot_training.py tests/cases/plots/training_trace.txt --output doc/plots/training_trace.png
