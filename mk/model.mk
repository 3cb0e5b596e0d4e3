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

# the logic bench's characterisation, made by the model bench at typical and copied here
logic-char: all
	signoff sim signoff/edesel.toml model -j 1 --corner tt_0p70v_25c --at wscale=1.0 --out build/sim/model-logic-char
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
