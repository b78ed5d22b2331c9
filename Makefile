CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
JOBS ?= $(shell nproc)
CORNER ?= typ
BENCH ?= ring

BIN := build/bin
OBJ := build/obj

.PHONY: all setup tools tables cosim model model-eval pump-table logic-bench logic-case logic-lint unit rtl-test signoff test lock lock-full lock-tolerance crossing-supply crossing-range sim model-params plots plots-setup clean mash-sequence phase-noise-plot

all: tools cosim

setup:
	tools/setup.sh

# programs, each source compiled once
PROGRAMS := sweep lock_bench temperature_bench logic_bench model_bench pump_table model_evaluate
TESTS := test_measure test_sweep test_temperature test_model test_logic_bench test_noise test_jitter test_model_bench
tools: $(addprefix $(BIN)/,$(filter-out pump_table model_evaluate,$(PROGRAMS)) $(TESTS))

VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
VERILATED := build/verilator
VERILATOR_FLAGS := --cc --build -j 1 -O3 -Wno-fatal -MAKEFLAGS CXX=$(CXX) -CFLAGS "-std=c++17 -O2"
MASH_LIBS := $(VERILATED)/mash/libVmash.a $(VERILATED)/mash/libverilated.a
MODEL_LIBS := $(VERILATED)/logic/libVpoptile_logic.a $(MASH_LIBS)
LOGIC_RTL := rtl/poptile_logic.sv rtl/div_domain.sv rtl/lock_detect.sv rtl/pump_table.sv rtl/reset_sync.sv rtl/sync_bit.sv rtl/mash.sv

INCLUDES = -Itools/model -Itools/measure -Itools/bench -Itools/sweep -Ibenches/model -Ibenches/logic -Ibenches/temperature \
           -isystem $(VERILATED)/logic -isystem $(VERILATED)/mash -isystem $(VERILATOR_ROOT_DIR)/include

# Sources that include the Verilated headers see them as system headers, which -MMD leaves out of
# the dependencies, so every object follows the Verilated libraries.
$(OBJ)/%.o: %.cpp $(MODEL_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -MMD -MP -c -o $@ $<

-include $(shell find $(OBJ) -name '*.d' 2>/dev/null)

objects = $(patsubst %.cpp,$(OBJ)/%.o,$(1))

MEASURE := tools/measure/measure.cpp
SPICE := tools/bench/spice.cpp
HOLD := benches/temperature/hold.cpp
MODEL_CORE := tools/model/parameters.cpp tools/model/blocks.cpp tools/model/loop.cpp tools/model/sampled.cpp tools/model/pump_table.cpp
MODEL_MASH := tools/model/modulator.cpp tools/model/step.cpp $(MEASURE)
MODEL_LOGIC := tools/model/logic.cpp tools/model/simulator.cpp tools/model/analysis.cpp
NOISE := benches/model/noise.cpp
JITTER := tools/model/jitter.cpp tools/model/jitter_loop.cpp
MODEL_BENCH := benches/model/readings.cpp
LOGIC_CHECKS := benches/logic/checks.cpp

SOURCES_sweep := tools/sweep/sweep.cpp
SOURCES_test_sweep := tests/test_sweep.cpp
SOURCES_temperature_bench := benches/temperature/temperature_bench.cpp $(HOLD) $(MEASURE) $(SPICE)
SOURCES_test_temperature := tests/test_temperature.cpp $(HOLD)
SOURCES_test_measure := tests/test_measure.cpp $(MEASURE)
SOURCES_lock_bench := benches/lock/lock_bench.cpp $(SPICE) $(MODEL_CORE) $(MODEL_MASH)
SOURCES_pump_table := tools/model/pump_table_main.cpp $(MODEL_CORE)
SOURCES_test_model := tests/test_model.cpp $(MODEL_CORE) $(MODEL_MASH) $(MODEL_LOGIC)
SOURCES_model_evaluate := tools/model/evaluate_main.cpp $(MODEL_CORE) $(MODEL_MASH) $(MODEL_LOGIC)
SOURCES_test_noise := tests/test_noise.cpp $(NOISE) $(MEASURE) $(SPICE)
SOURCES_test_jitter := tests/test_jitter.cpp $(JITTER) $(MODEL_CORE) $(MODEL_MASH)
SOURCES_model_bench := benches/model/model_bench.cpp $(MODEL_BENCH) $(NOISE) $(JITTER) $(SPICE) $(MODEL_CORE) $(MODEL_MASH) $(MODEL_LOGIC)
SOURCES_test_model_bench := tests/test_model_bench.cpp $(MODEL_BENCH) $(MEASURE)
SOURCES_logic_bench := benches/logic/logic_bench.cpp $(LOGIC_CHECKS) $(MODEL_CORE) $(MODEL_MASH) $(MODEL_LOGIC)
SOURCES_test_logic_bench := tests/test_logic_bench.cpp $(LOGIC_CHECKS)

# every program is linked against the Verilated libraries, from which the linker takes only what is used
.SECONDEXPANSION:
$(addprefix $(BIN)/,$(PROGRAMS) $(TESTS)): $(BIN)/%: $$(call objects,$$(SOURCES_%)) $(MODEL_LIBS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(call objects,$(SOURCES_$*)) $(MODEL_LIBS) -pthread -latomic

# loop model around the Verilated logic
model: $(BIN)/test_model $(BIN)/pump_table $(BIN)/model_evaluate

$(VERILATED)/logic/libVpoptile_logic.a: $(LOGIC_RTL) rtl/pump_table.svh
	rm -rf $(VERILATED)/logic && mkdir -p $(VERILATED)/logic
	verilator $(VERILATOR_FLAGS) --Mdir $(VERILATED)/logic --prefix Vpoptile_logic --top-module poptile_logic -Irtl $(LOGIC_RTL)

$(VERILATED)/mash/libVmash.a $(VERILATED)/mash/libverilated.a &: rtl/mash.sv
	rm -rf $(VERILATED)/mash && mkdir -p $(VERILATED)/mash
	verilator $(VERILATOR_FLAGS) --Mdir $(VERILATED)/mash --prefix Vmash --top-module mash rtl/mash.sv

# logic bench around the loop model
logic-bench: $(BIN)/logic_bench

# one case of the logic bench as a test, on the committed parameter files
logic-case: $(BIN)/logic_bench
	$(BIN)/logic_bench tests/cases/model_typ.params tests/cases/model_slow.params $(CASE)

# the model's analyses on the committed parameter files, while designing
model-eval: $(BIN)/model_evaluate
	$(BIN)/model_evaluate tests/cases/model_typ.params
	$(BIN)/model_evaluate tests/cases/model_slow.params

# pump table of the logic, designed once from the three corners' parameter files
PUMP_PARAMETERS ?= tests/cases/model_typ.params tests/cases/model_slow.params tests/cases/model_fast.params

pump-table: $(BIN)/pump_table
	$(BIN)/pump_table "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- tools/model $(PUMP_PARAMETERS) || echo ' with uncommitted changes')" rtl/pump_table.svh $(PUMP_PARAMETERS)

# sizing tables, committed with their generator
tables: $(BIN)/sweep
	$(BIN)/sweep build/sweep tables

# modulator for the transistor runs
cosim: build/cosim/mash_cosim.vvp build/cosim/mash_phase.vvp

build/cosim/mash_cosim.vvp: benches/cosim/mash_cosim.sv rtl/mash.sv
	mkdir -p build/cosim
	iverilog -g2012 -s mash_cosim -o $@ benches/cosim/mash_cosim.sv rtl/mash.sv

build/cosim/mash_phase.vvp: benches/cosim/mash_phase.sv rtl/mash.sv
	mkdir -p build/cosim
	iverilog -g2012 -s mash_phase -o $@ benches/cosim/mash_phase.sv rtl/mash.sv

# unit tests of the project's own measurement, sweep and bench check code
unit: $(BIN)/test_measure $(BIN)/test_sweep $(BIN)/test_temperature $(BIN)/test_model $(BIN)/test_logic_bench $(BIN)/test_noise $(BIN)/test_jitter $(BIN)/test_model_bench
	$(BIN)/test_measure
	$(BIN)/test_sweep
	$(BIN)/test_temperature
	$(BIN)/test_model
	$(BIN)/test_logic_bench
	$(BIN)/test_noise
	$(BIN)/test_jitter
	$(BIN)/test_model_bench
	tests/deck_check.sh benches/prescaler.sp 1 fmax_ghz tests/cases/prescaler_check
	tests/deck_check.sh benches/filter.sp 2 zero_error_pct tests/cases/filter_zero

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/mash_tb.vvp tests/mash_tb.sv rtl/mash.sv
	vvp -n build/rtl/mash_tb.vvp
	iverilog -g2012 -Irtl -o build/rtl/logic_reset_tb.vvp tests/logic_reset_tb.sv $(LOGIC_RTL)
	vvp -n build/rtl/logic_reset_tb.vvp | tee build/rtl/logic_reset.log
	grep -q '^reset_unknown_outputs 0$$' build/rtl/logic_reset.log

# lint, and synthesis with no latch
logic-lint:
	verilator --lint-only -Wall -Irtl --top-module poptile_logic $(LOGIC_RTL)
	yosys -q -p "read_slang -Irtl $(LOGIC_RTL) --top poptile_logic; synth -top poptile_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH* t:\$$sr t:\$$_SR*"

# the modulator's ratio sequence with dither, against which the jitter model's replica is tested
mash-sequence:
	mkdir -p build/rtl
	iverilog -g2012 -DCOMMIT=\"$$(git log -1 --format=%h -- rtl/mash.sv)\" -o build/rtl/mash_sequence.vvp tests/mash_sequence_tb.sv rtl/mash.sv
	vvp -n build/rtl/mash_sequence.vvp +out=tests/cases/mash_sequence_24_40960_dither.txt

# the whole sign-off, every configuration
signoff: tools cosim
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config -j $(JOBS) | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'; \
	exit $$status

test: setup
	$(MAKE) unit rtl-test signoff

# lock bench at one corner: the settling run and the ten-cycle transistor run
lock: setup
	$(MAKE) tools cosim
	signoff sim signoff/poptile.toml lock --corner $(CORNER)

# whole transistor loop for 9 us at one corner, about two CPU hours, judged by the same lock rows
lock-full: setup
	$(MAKE) tools cosim
	signoff sim benches/lock/full.toml lock --corner $(CORNER)

# the lock bench's settling and ten-cycle runs again at a tenth of ngspice's default reltol, printed
# beside the default runs' figures with the prefix tight_; not part of CI
lock-tolerance: setup
	$(MAKE) tools cosim
	signoff sim benches/lock/tolerance.toml lock --corner $(CORNER)

# the supply bench at the fast, hot, low-supply crossing (ff, 1.14 V, 125 C); not part of CI
crossing-supply: setup
	signoff sim benches/crossing/supply.toml supply --corner fast_hot_low

# the ring, model and temperature benches at every crossing of the supply and temperature extremes that
# the three corners leave out (doc/results/crossings.md); about 160 CPU minutes, not part of CI
RANGE_CROSSINGS := typ_cold_low,typ_cold_high,typ_hot_low,typ_hot_high,slow_cold_low,slow_cold_high,slow_hot_high,fast_cold_low,fast_hot_low,fast_hot_high
RANGE_HOLDS := typ_hot_low,typ_hot_high,slow_hot_high,fast_hot_low

crossing-range: setup
	$(MAKE) tools cosim
	-signoff sim benches/crossing/range.toml ring model --corner $(RANGE_CROSSINGS) -j $(JOBS) --out build/crossing-range/chain
	-signoff sim benches/crossing/range.toml temperature --corner $(RANGE_HOLDS) -j $(JOBS) --out build/crossing-range/hold

sim: tools cosim
	signoff sim signoff/poptile.toml $(BENCH) --corner $(CORNER)

# model parameter files at typ, slow and fast, committed with their generator
# The bench stops with an error where the loop model fails, after it has written the file.
MODEL_RUN := build/model-params/spec/model

model-params: tools
	rm -rf build/model-params
	-signoff sim signoff/poptile.toml model --corner typ,slow,fast -j 3 --out build/model-params
	cp $(MODEL_RUN)/typ/model.params tests/cases/model_typ.params
	cp $(MODEL_RUN)/slow/model.params tests/cases/model_slow.params
	cp $(MODEL_RUN)/fast/model.params tests/cases/model_fast.params

# committed plots: tuning curves from the ring bench, and the model against the settling run of the last
# whole sign-off at typ (doc/plots/lock.png is the first loop's whole transistor run, drawn by tools/plots/lock.sh)
plots-setup:
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox fonts-dejavu-core; }

AGREEMENT_RUN ?= build/signoff/poptile/spec/lock/slow

plots: plots-setup
	-signoff sim signoff/poptile.toml ring --corner typ,slow,fast -j 3 --out build/plots/ring
	mkdir -p doc/plots
	tools/plots/tuning.sh doc/plots/tuning.png build/plots/ring/spec/ring/typ build/plots/ring/spec/ring/slow build/plots/ring/spec/ring/fast
	tools/plots/agreement.sh doc/plots/agreement.png $(AGREEMENT_RUN)

# phase noise by source at slow, from the table that the model bench writes in its run folder
PHASE_NOISE_RUN ?= build/plots/model/spec/model/slow

phase-noise-plot: plots-setup
	$(MAKE) tools cosim
	signoff sim signoff/poptile.toml model --corner slow --out build/plots/model
	mkdir -p doc/plots
	tools/plots/phase_noise.sh doc/plots/phase_noise.png $(PHASE_NOISE_RUN)/phase_noise.txt

clean:
	rm -rf build
