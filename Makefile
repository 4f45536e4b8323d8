# forgedelay

TCLSH ?= tclsh
FORGEDELAY = $(TCLSH) bin/forgedelay

# tcllib packages that the flow loads. tclsh reading stdin goes on after an
# error and exits 0, so the check exits 1 itself.
TCLLIB_CHECK = echo 'exit [catch {package require sha256; package require json; package require csv}]' | $(TCLSH) >/dev/null 2>&1

.PHONY: all setup lib test unit checks signoff netlists publish report benchmark clean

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

test: lib unit checks signoff

unit: setup
	$(TCLSH) tests/all.tcl

checks: setup
	$(FORGEDELAY) leakage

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

# Every deck afresh on 2 workers pinned to 2 cores, the figure of the performance goal
benchmark: setup
	rm -rf build/benchmark
	taskset -c 0,1 $(FORGEDELAY) all -workers 2 -out build/benchmark -cache build/benchmark/cache
	$(FORGEDELAY) benchmark -out build/benchmark
