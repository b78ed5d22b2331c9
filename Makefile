CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
JOBS ?= 8
CORNER ?= typ
BENCH ?= ring

BIN := build/bin
MEASURE := tools/measure/measure.cpp tools/measure/measure.hpp
SPICE := tools/bench/spice.cpp tools/bench/spice.hpp

.PHONY: all setup tools tables cosim unit rtl-test signoff test lock lock-full sim plots plots-setup clean

all: tools cosim

setup:
	tools/setup.sh

# programs
tools: $(BIN)/sweep $(BIN)/lock_bench $(BIN)/test_measure $(BIN)/test_sweep

$(BIN)/sweep: tools/sweep/sweep.cpp tools/sweep/sweep.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tools/sweep/sweep.cpp

$(BIN)/test_sweep: tests/test_sweep.cpp tools/sweep/sweep.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/sweep -o $@ tests/test_sweep.cpp

$(BIN)/lock_bench: benches/lock/lock_bench.cpp $(MEASURE) $(SPICE) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/measure -Itools/bench -o $@ benches/lock/lock_bench.cpp tools/measure/measure.cpp tools/bench/spice.cpp

$(BIN)/test_measure: tests/test_measure.cpp $(MEASURE) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/measure -o $@ tests/test_measure.cpp tools/measure/measure.cpp

$(BIN):
	mkdir -p $@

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

# unit tests of the project's own measurement and sweep code
unit: $(BIN)/test_measure $(BIN)/test_sweep
	$(BIN)/test_measure
	$(BIN)/test_sweep

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/mash_tb.vvp tests/mash_tb.sv rtl/mash.sv
	vvp -n build/rtl/mash_tb.vvp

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

# whole transistor loop for 10 us at one corner, about two CPU hours, judged by the same lock rows
lock-full: setup
	$(MAKE) tools cosim
	signoff sim benches/lock/full.toml lock --corner $(CORNER)

sim: tools cosim
	signoff sim signoff/poptile.toml $(BENCH) --corner $(CORNER)

# committed plots: tuning curves from the ring bench, lock transient from the last lock run at typ
plots-setup:
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox fonts-dejavu-core; }

LOCK_RUN ?= build/signoff/poptile.sim.lock/spec/lock/typ

plots: plots-setup
	-signoff sim signoff/poptile.toml ring --corner typ,slow,fast -j 3 --out build/plots/ring
	mkdir -p doc/plots
	tools/plots/tuning.sh doc/plots/tuning.png build/plots/ring/spec/ring/typ build/plots/ring/spec/ring/slow build/plots/ring/spec/ring/fast
	tools/plots/lock.sh doc/plots/lock.png $(LOCK_RUN)

clean:
	rm -rf build
