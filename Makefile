# forgedelay

TCLSH ?= tclsh
FORGEDELAY = $(TCLSH) bin/forgedelay

# tcllib packages that the flow loads. tclsh reading stdin goes on after an
# error and exits 0, so the check exits 1 itself.
TCLLIB_CHECK = echo 'exit [catch {package require sha256; package require json; package require csv}]' | $(TCLSH) >/dev/null 2>&1

.PHONY: all setup lib verilog test unit checks design sdf sta mapping icarus spice paths samples signoff netlists publish report benchmark benchmark-pair clean

all: lib

# Install tcllib when tclsh cannot load it
setup:
	@if ! $(TCLLIB_CHECK); then \
	    echo "make: tclsh cannot load tcllib, so the Debian package tcllib is installed"; \
	    apt-get install -y tcllib || { apt-get update && apt-get install -y tcllib; } || true; \
	fi
	@$(TCLLIB_CHECK) || { \
	    echo "make: tclsh still cannot load tcllib's sha256, json and csv. Install the Debian package tcllib as root (apt-get install tcllib) and run make again."; \
	    exit 1; \
	}

lib: setup
	$(FORGEDELAY) all

# Cell models whose specify defaults are middle entries of the tt tables
verilog: setup
	$(FORGEDELAY) verilog

test: lib verilog sdf unit checks signoff

unit: setup
	$(TCLSH) tests/all.tcl

# Checks of every committed corner, the SDF corners as built in this run,
# the SDF of both corner sets, whose proofs the dominance check reads, and
# the timed paths
checks: setup
	$(FORGEDELAY) manifest -corners committed
	$(FORGEDELAY) leakage -corners committed
	$(FORGEDELAY) constraints -corners committed
	$(MAKE) --no-print-directory sta paths
	$(FORGEDELAY) dominance

# Test design mapped with the written Liberty, and its SPEF
design: setup
	$(FORGEDELAY) design

# SDF of the cold and hot sets, and their copies for Icarus Verilog
sdf: design
	$(FORGEDELAY) sdf
	$(FORGEDELAY) sdf -for icarus

# Each set's SDF proved in OpenSTA
sta: sdf
	$(FORGEDELAY) sta

# Each set's SDF entries mapped one to one onto the models' specify items
mapping: verilog sdf
	$(FORGEDELAY) mapping

# Each set's Icarus copy simulated on MAXIMUM and MINIMUM, with the
# annotation check
icarus: verilog sdf
	$(FORGEDELAY) icarus

# Transistor-level runs of the test design at the ss and ff corners of both sets
spice: design
	$(FORGEDELAY) spice

# Each Icarus run's output edges against the ngspice run of its corner
paths: mapping icarus spice
	$(FORGEDELAY) paths

# Committed samples of both sets' SDF, each naming the commit that wrote it
samples: sdf
	mkdir -p doc/samples
	for set in cold hot; do \
	    { echo "// Sample of the SDF written by make samples at commit $$(git rev-parse --short HEAD) on $$(date -u +%Y-%m-%d)"; \
	      cat build/sdf/iso_wall_$$set.sdf; } > doc/samples/iso_wall_$$set.sdf; \
	done

signoff:
	signoff run signoff/forgedelay.toml

netlists: setup
	$(FORGEDELAY) netlist

publish: lib
	$(FORGEDELAY) publish

clean:
	rm -rf build

report: setup
	$(FORGEDELAY) report

# Cores of the benchmark, one worker each
CORES ?= 0,1
comma := ,
CORE_LIST = $(subst $(comma), ,$(CORES))
BENCHMARK_WORKERS = $(words $(CORE_LIST))

# Every deck afresh, pinned to CORES, the figure of the performance goal.
# The side-by-side pairs in build/benchmark/pairs are kept.
benchmark: setup
	@echo "$(CORES)" | grep -Eqx '[0-9]+(,[0-9]+)*' || { echo "make: CORES must list cores by number, such as 0,1, not '$(CORES)'"; exit 1; }
	@test $(words $(sort $(CORE_LIST))) -eq $(BENCHMARK_WORKERS) || { echo "make: CORES names a core twice ('$(CORES)')"; exit 1; }
	rm -rf $(filter-out build/benchmark/pairs,$(wildcard build/benchmark/*))
	taskset -c $(CORES) $(FORGEDELAY) all -workers $(BENCHMARK_WORKERS) -out build/benchmark -cache build/benchmark/cache
	taskset -c $(CORES) $(FORGEDELAY) benchmark -out build/benchmark

# An earlier revision and this tree side by side on disjoint cores, then with the cores swapped
BEFORE ?=
CORES_A ?= 0,1
CORES_B ?= 2,3

benchmark-pair: setup
	TCLSH="$(TCLSH)" bin/benchmark-pair "$(BEFORE)" "$(CORES_A)" "$(CORES_B)"
